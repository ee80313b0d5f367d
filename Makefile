PDK_ROOT ?= /opt/pdk
PYTHON3 ?= python3
VENV = .venv
BIN = $(VENV)/bin
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the machines carry PDK=sky130A, so every recipe gets the kit from here
export PDK := ihp-sg13g2
export PDK_ROOT

.PHONY: all netlists views gds signoff test
.DELETE_ON_ERROR:

all: netlists gds signoff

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

gds: build/gds/sense_latch.gds

build/gds/sense_latch.gds: $(wildcard layout/*.py) designs/sense_latch.toml
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_latch.py

signoff: netlists gds
	$(BIN)/python -m lynx.verdict -- signoff run signoff/sense_latch.toml

# every configuration runs and pending is printed before a bad verdict fails the target
test: netlists gds
	$(BIN)/pytest -q tests
	status=0; \
	test -n "$(CONFIGS)" || { echo "no signoff configuration in signoff/"; status=1; }; \
	for config in $(CONFIGS); do \
		$(BIN)/python -m lynx.verdict -- signoff run $$config || status=1; \
	done; \
	cat signoff/pending || status=1; \
	exit $$status
