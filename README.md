# lynx-sizer

lynx-sizer holds the analog front end of a photon-counting sampler on IHP SG13G2, together with `lynx`, the Python tool that sizes it. The tool characterises the kit's devices with batch ngspice runs, sizes each block from those tables and from hand equations, and writes the block's schematic and testbenches from its design point in `designs/`. Each layout is drawn by a KLayout script in `layout/` from the same design point, so a size change reaches both views at once.

## Use

On a fresh machine, `make` creates the virtual environment in `.venv`, builds the device tables, writes the netlists and benches, draws the layout and runs the sign-off of the sense latch. `make test` does the same set-up, runs pytest, the kit's KLayout LVS and then every sign-off configuration in `signoff/`, checks the energy figure by hand, checks the noise source against `.noise`, prints the capacitance table, compares the two offset methods, and prints `signoff/pending`.

| Target | Result |
|---|---|
| `make` | tables, netlists, layout and sign-off of the sense latch |
| `make tables` | gm/ID, gm/IC and rppd tables at every corner and temperature in `build/tables` |
| `make bench-tables` | the tables again, with decks, points, wall time and peak memory |
| `make plots` | the plots of `doc/sizing.rst` in `doc/plots` |
| `make netlists` | fresh views from `designs/sense_latch.toml` in `build/netlists`, which sign-off holds equal to the committed ones |
| `make views` | `cells/sense_latch.spice` and `benches/*.sp` written again after a change of design point |
| `make gds` | `build/gds/sense_latch.gds` |
| `make signoff` | `signoff run signoff/sense_latch.toml` and its verdict |
| `make klayout-lvs` | the kit's KLayout LVS deck on the layout, with the wells that the layout script writes |
| `make energy-check` | C VDD squared over the switching nodes against the last sign-off run's `energy_fj` at `tt` |
| `make reports` | `reports/energy_check.md` and `reports/sense_latch_predictions.md` from the last sign-off run, named by `RUN` |
| `make trust` | `doc/sense_latch_trust.rst`, the design point's predicted figures against the last sign-off run's at every corner, named by `RUN`, beside the first cut's from `reports/first_cut_signoff.toml` |
| `make noise-check` | the noise bench's `trnoise` source on an RC against the `.noise` integral of the same output |
| `make captable` | the p/n coupling capacitance table of the extracted latch, with the offset it implies |
| `make ramp-schematic` | the slow-ramp offset of the schematic beside the last sign-off run's, in `reports/offset_ramp.md` |
| `make offset-compare` | ramp against `offset_mc` on five mismatch samples at `tt` |
| `make mc SAMPLES=200` | the `offset_mc` offset over more mismatch samples at every corner, in `reports/offset_mc.md`, outside CI |
| `make bench-size` | CPU time of `lynx size latch --predict`: the tables of every corner loaded, then the first cut predicted 20 times, then the whole search with its acceptance runs |
| `make size` | `lynx size latch --best`: the search over every structure, its acceptance runs and its point in `build/sizer/sense_latch.toml`, which sign-off holds equal to `designs/sense_latch.toml` |
| `make design-point` | the same search, its point written to `designs/sense_latch.toml` and its views to `cells` and `benches`, where they are committed |
| `make candidate-runs ATTEMPT=N` | every bench of attempt N's point (`designs/studies/latch_attemptN.toml`) on the schematic at seven corners, with the stage order, outside CI |
| `make candidate-report ATTEMPT=N` | `reports/sense_latch_candidate.md`, attempt N's predictions against those runs and the limits, named by `ATTEMPT_RUN` |
| `make calibration` | `designs/sizer/latch_calibration.toml`, the models' factors fitted to every study and attempt run, named by `CALIBRATION_RUN` |
| `make input-load` | input capacitance and kickback charge of the schematic of `LOAD_DESIGN` (default the design point) at every corner, in `LOAD_REPORT` (default `reports/input_load_candidate.md`), outside CI |
| `make input-load-extracted` | the same figures on the extracted netlist of `designs/sense_latch.toml`, with a hand check of the capacitance on `inp`, in `reports/input_load_extracted.md`, named by `EXTRACTION_RUN`, outside CI |
| `make study-runs` | `signoff sim` of the study points of `designs/studies/$(STUDY).toml` (default `latch_models`) on the schematic, in `build/study`, outside CI |
| `make structure-predictions` | `reports/latch_structures.md`, the first cut's sizes in each structure the sizer can choose, after `make study-runs STUDY=latch_structures` |
| `make sizer-predictions` | `reports/sizer_predictions.md`, the latch models against the study runs and the last sign-off run, named by `STUDY_RUN` and `RUN` |
| `make rate` | CPU time per clock cycle of the extracted latch, for the CI budget |
| `make test` | pytest, the kit's KLayout LVS, every sign-off configuration, the energy check, the noise source check, the capacitance table, the schematic ramp and the offset comparison, then the pending list |

`lynx size latch` searches the sizes, structure and input common mode of the sense latch against the specification's limits with measured margins, simulates the point it takes with the `delay` bench at `ff_hot` and `ss_hot`, and names the row that binds when no point meets every row. `lynx size latch --predict designs/sense_latch.toml` prints the offset, delay, energy, noise and area that the models of `doc/sizing.rst` give for a design point at every corner, from the tables alone.

## Sign-off

The project is judged by the `signoff` command installed on the machine, and a block is signed off only when the last line of its run is `SIGNOFF PASS`. While work is under way, `make test` also accepts `SIGNOFF OPEN`, where everything that failed is listed in `signoff/pending`. Any other last line, a non-zero exit or a run with no verdict fails the target.

## Requirements

The following must be on the machine:

- Python 3.11 or newer, with `venv`
- the Python packages of `pyproject.toml`, which `make` installs into `.venv` from PyPI (the `klayout` package among them reads the LVS report of the kit's KLayout deck)
- ngspice 45
- KLayout
- Magic and Netgen
- the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`)
- `signoff`

Every recipe and every simulation sets `PDK=ihp-sg13g2` itself, because the machines carry `PDK=sky130A`.
