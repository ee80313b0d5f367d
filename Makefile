PDK_ROOT ?= /opt/pdk
PYTHON3 ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV = .venv
BIN = $(VENV)/bin
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_LVS = $(BIN)/python -m lynx.klayout_lvs --gds build/gds/sense_latch.gds --schematic cells/sense_latch.spice \
	--wells build/gds/sense_latch.wells.toml --top sense_latch --run-dir build/klayout_lvs
EXTRACTED = build/extracted/sense_latch.spice
VALUES = build/signoff/sense_latch/spec/values.csv
RUN ?= the signoff run in build/signoff/sense_latch
SIGNOFF_DIR = build/signoff/sense_latch
OFFSETS = build/offsets
OFFSET_REPORTS ?= reports
SAMPLES ?= 200
CORES ?= $(shell nproc)
STUDY ?= latch_models
STUDY_RUN ?= the study runs in build/study/$(STUDY)

# the machines carry PDK=sky130A, so every recipe gets the kit from here
export PDK := ihp-sg13g2
export PDK_ROOT
export PYTHON_EXE

.PHONY: all netlists views tables bench-tables plots gds signoff klayout-lvs energy-check reports trust rate test \
	captable ramp-schematic offset-compare mc noise-check bench-size study-runs sizer-predictions \
	structure-predictions size design-point candidate-runs candidate-report calibration input-load input-load-extracted
.DELETE_ON_ERROR:

all: netlists tables gds signoff

$(BIN)/lynx: pyproject.toml
	test -x $(BIN)/python || $(PYTHON3) -m venv $(VENV)
	$(BIN)/pip install -e .
	touch $@

# fresh views go to build/netlists, where sign-off holds the committed ones equal to them
netlists: $(BIN)/lynx
	$(BIN)/lynx netlist sense_latch --out build/netlists

# after a change of design point, the committed views are written again
views: $(BIN)/lynx
	$(BIN)/lynx netlist sense_latch

# device tables of every device, corner and temperature in build/tables
tables: $(BIN)/lynx
	$(BIN)/lynx tables

# the full set again, with decks, points, wall time and peak memory
bench-tables: $(BIN)/lynx
	$(BIN)/lynx tables --bench

# CPU time of the latch models: the tables of every corner, then the first cut predicted 20 times, then the
# whole search with its acceptance runs
bench-size: tables
	$(BIN)/lynx size latch --predict designs/first_cut.toml --bench 20
	$(BIN)/lynx size latch --best --out build/sizer/bench/sense_latch.toml --accept-folder build/sizer/bench/accept \
		--cores $(CORES) || test -f build/sizer/bench/sense_latch.toml

# The sizer's search over every structure and its acceptance runs. The point goes to build/sizer whether or
# not it meets every row, where sign-off holds the committed design point equal to it.
size: build/sizer/sense_latch.toml

build/sizer/sense_latch.toml: $(BIN)/lynx tables $(wildcard lynx/*.py) $(wildcard designs/sizer/*.toml) \
		signoff/sense_latch.limits.toml
	$(BIN)/lynx size latch --best --out $@ --accept-folder build/sizer/accept || test -f $@

# the sizer's point written as the design point, with its views from lynx netlist rather than those the sizer
# writes beside the point
design-point: $(BIN)/lynx tables
	$(BIN)/lynx size latch --best --out designs/sense_latch.toml --accept-folder build/sizer/accept \
		|| test -f designs/sense_latch.toml
	rm -rf designs/cells designs/benches
	$(BIN)/lynx netlist sense_latch

# An attempt's point on the schematic at every corner, with stage 2's mismatch alone for the stage order,
# outside CI; designs/studies/latch_attempt$(ATTEMPT).toml names the point.
ATTEMPT ?= 1
ATTEMPT_STUDY = designs/studies/latch_attempt$(ATTEMPT).toml
ATTEMPT_RUN ?= the runs in build/study/latch_attempt$(ATTEMPT)

candidate-runs: $(BIN)/lynx tables
	$(BIN)/python -m lynx.latch_study run --study $(ATTEMPT_STUDY) --folder build/study/latch_attempt$(ATTEMPT) \
		--cores $(CORES) --points candidate,candidate.stage2

candidate-report: $(BIN)/lynx
	$(BIN)/python -m lynx.latch_candidate --design designs/sizer/attempts/attempt$(ATTEMPT).toml --folder build/study/latch_attempt$(ATTEMPT) \
		--run "$(ATTEMPT_RUN)" --out reports/sense_latch_candidate.md

# input capacitance and kickback of a design point at every corner, for the preamp, outside CI
LOAD_DESIGN ?= designs/sense_latch.toml
LOAD_REPORT ?= reports/input_load_candidate.md
input-load: $(BIN)/lynx
	$(BIN)/python -m lynx.input_load --design $(LOAD_DESIGN) --corners all --folder build/input_load \
		--out $(LOAD_REPORT) --cores $(CORES)

# the same on the extracted netlist, with the common mode and names of the design point, named by EXTRACTION_RUN
EXTRACTION_RUN ?= signoff extract signoff/sense_latch.toml
input-load-extracted: $(BIN)/lynx $(EXTRACTED)
	$(BIN)/python -m lynx.input_load --design designs/sense_latch.toml --netlist $(EXTRACTED) --run "$(EXTRACTION_RUN)" \
		--corners all --folder build/input_load_extracted --out reports/input_load_extracted.md --cores $(CORES)

# the models' factors from the study runs and every attempt's runs, named by CALIBRATION_RUN
CALIBRATION_RUN ?= the study runs in build/study
ATTEMPT_STUDIES = $(wildcard designs/studies/latch_attempt*.toml)
calibration: $(BIN)/lynx tables
	$(BIN)/python -m lynx.latch_calibrate --run "$(CALIBRATION_RUN)" \
		--study designs/studies/latch_models.toml build/study/latch_models \
		--study designs/studies/latch_structures.toml build/study/latch_structures \
		$(foreach study,$(ATTEMPT_STUDIES),--study $(study) build/study/$(basename $(notdir $(study))))

# the study points of designs/studies/$(STUDY).toml on the schematic, outside CI
study-runs: $(BIN)/lynx tables
	$(BIN)/python -m lynx.latch_study run --study designs/studies/$(STUDY).toml --folder build/study/$(STUDY) \
		--cores $(CORES)

# the latch models against the study runs and the extracted first cut of the signoff run named by RUN
sizer-predictions: tables $(EXTRACTED)
	$(BIN)/python -m lynx.latch_study report --run "$(STUDY_RUN)" --extracted $(SIGNOFF_DIR) \
		--extracted-run "$(RUN)" --out reports/sizer_predictions.md

# the first cut's sizes in each structure, after make study-runs STUDY=latch_structures
structure-predictions: tables
	$(BIN)/python -m lynx.latch_study report --study designs/studies/latch_structures.toml \
		--folder build/study/latch_structures --run "$(STUDY_RUN)" --out reports/latch_structures.md

# committed plots of doc/sizing.rst
plots: tables
	$(BIN)/python -m lynx.plots --tables build/tables --out doc/plots

gds: build/gds/sense_latch.gds

# The kit's PCell library writes and deletes one fixed file in the temporary folder, so builds that run
# side by side (the planted faults) each get a temporary folder of their own.
build/gds/sense_latch.gds: $(wildcard layout/*.py) designs/sense_latch.toml
	mkdir -p build/gds build/tmp/gds
	TMPDIR=$(CURDIR)/build/tmp/gds KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_latch.py

signoff: netlists gds size
	$(BIN)/python -m lynx.verdict -- signoff run signoff/sense_latch.toml

$(EXTRACTED): build/gds/sense_latch.gds cells/sense_latch.spice
	signoff extract signoff/sense_latch.toml

# C VDD squared over the switching nodes against energy_fj of the last signoff run
energy-check: $(BIN)/lynx $(EXTRACTED)
	$(BIN)/lynx energy --netlist $(EXTRACTED) --values $(VALUES) --design designs/sense_latch.toml \
		--load q=10f --load qb=10f --run "$(RUN)" --report build/reports/energy_check.md

# committed reports, after a signoff run named by RUN
reports: $(BIN)/lynx $(EXTRACTED)
	$(BIN)/lynx energy --netlist $(EXTRACTED) --values $(VALUES) --design designs/sense_latch.toml \
		--load q=10f --load qb=10f --run "$(RUN)" --report reports/energy_check.md
	$(BIN)/python -m lynx.predict --design designs/sense_latch.toml --netlist $(EXTRACTED) \
		--out reports/sense_latch_predictions.md

# the design point's predictions against the signoff run named by RUN, beside the first cut's, for doc/sense_latch.rst
trust: $(BIN)/lynx
	$(BIN)/python -m lynx.trust table --design designs/sense_latch.toml --folder $(SIGNOFF_DIR) \
		--record reports/first_cut_signoff.toml --run "$(RUN)" --out doc/sense_latch_trust.rst

# CPU time per clock cycle of the extracted latch, for the CI budget
rate: $(BIN)/lynx $(EXTRACTED)
	$(BIN)/lynx rate --netlist $(EXTRACTED) --cycles 20 --noise-step 10p
	$(BIN)/lynx rate --netlist $(EXTRACTED) --cycles 20 --noise-step 40p

# the noise bench's trnoise source on an RC, against the .noise integral
noise-check: $(BIN)/lynx
	$(BIN)/lynx noise-check --report build/reports/noise_check.md

# pairwise p/n capacitance table of the extracted latch, with the offset it implies
captable: $(BIN)/lynx $(EXTRACTED)
	$(BIN)/lynx captable --netlist $(EXTRACTED) --design designs/sense_latch.toml --report build/reports/captable.md

# signoff sim exits 1 on a missed row as on a failed run, so lynx offsets rejects any run without its figures
# slow-ramp offset of the schematic beside the extracted one of the signoff run named by RUN
ramp-schematic: $(BIN)/lynx
	signoff sim signoff/sense_latch.toml offset_ramp --schematic --out $(OFFSETS)/ramp_schematic || test $$? -eq 1
	$(BIN)/lynx offsets ramp --schematic $(OFFSETS)/ramp_schematic --extracted $(SIGNOFF_DIR) \
		--run "signoff sim in $(OFFSETS)/ramp_schematic and $(RUN)" --report $(OFFSET_REPORTS)/offset_ramp.md

# ramp and bisection on the same five mismatch samples at tt
offset-compare: $(BIN)/lynx gds
	signoff sim signoff/sense_latch.toml offset_ramp --samples 5 --corner tt --out $(OFFSETS)/compare_ramp || test $$? -eq 1
	signoff sim signoff/sense_latch.toml offset_mc --samples 5 --corner tt --out $(OFFSETS)/compare_bisection || test $$? -eq 1
	$(BIN)/lynx offsets compare --ramp $(OFFSETS)/compare_ramp --bisection $(OFFSETS)/compare_bisection \
		--report $(OFFSET_REPORTS)/offset_compare.md

# sigma of the bisection offset over SAMPLES mismatch samples at every corner, outside CI
mc: $(BIN)/lynx gds
	signoff sim signoff/sense_latch.toml offset_mc --samples $(SAMPLES) --out $(OFFSETS)/mc || test $$? -eq 1
	$(BIN)/lynx offsets mc --values $(OFFSETS)/mc --run "signoff sim offset_mc --samples $(SAMPLES) in $(OFFSETS)/mc" \
		--report $(OFFSET_REPORTS)/offset_mc.md

# kit KLayout LVS on the sense latch
klayout-lvs: $(BIN)/lynx gds
	$(KLAYOUT_LVS)

# the kit LVS and every configuration run, and pending is printed before a bad verdict fails the target
test: netlists tables gds size
	$(BIN)/pytest -q -rxX tests
	status=0; \
	$(KLAYOUT_LVS) || status=1; \
	test -n "$(CONFIGS)" || { echo "no signoff configuration in signoff/"; status=1; }; \
	for config in $(CONFIGS); do \
		$(BIN)/python -m lynx.verdict -- signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory energy-check || status=1; \
	$(MAKE) --no-print-directory noise-check || status=1; \
	$(MAKE) --no-print-directory captable || status=1; \
	$(MAKE) --no-print-directory ramp-schematic OFFSET_REPORTS=build/reports || status=1; \
	$(MAKE) --no-print-directory offset-compare OFFSET_REPORTS=build/reports || status=1; \
	cat signoff/pending || status=1; \
	exit $$status
