# oswirepath

oswirepath asks whether OpenSTA still tracks SPICE on ASAP7 paths once local wire resistance rises well above its nominal value. It characterises its own NLDM tables for the path cells in ngspice, so that the timing models and the reference simulator share one device model, and later times generated paths in OpenSTA and plays the worst ones back in ngspice under the resistivity scenarios of the 7 nm size-effects study.

Built so far: INVx1, NAND2xp33, AOI22xp33, MAJIxp5, XOR2xp5, FAx1 and BUFx8 in the R, L and SL flavours, 21 cells with their Liberty in `lib/cells/`. Each input pin carries three pin capacitance figures from its own pin run. A single-stage study in ngspice compares them with the real pin (`doc/results/pin_capacitance.rst`), and played-back paths of the chains outside the CI sample chose the one the libraries write, the charge up to the delay threshold (`doc/results/pin_figure_paths.rst`). Path designs of these cells are drawn from seeds, written as Verilog, SDC and SPEF on metal 1 or metals 2-3, timed in OpenSTA with a table of every stage, and their worst paths are played back in ngspice from OpenSTA's `write_path_spice` deck. OpenSTA times each stage in the state that case analysis holds, with the arcs that the held side inputs switch off disabled. At nominal resistance all 240 designs of the committed set agree with ngspice within 7.28% (`doc/results/paths_nominal.rst`), and 61 written chains of 4 to 12 stages through FAx1's SN output within 9.87% in the paths bench of the sign-off of commit 0c770cf (`tests/cases/sn_chains`, `tests/cases/sn_hold`). Single-stage benches out to 1 mm find, for each driver, receiving pin, layer group and resistivity scenario, the length where the wire delay overtakes the gate delay, and a prediction from our own tables and the Elmore delay is held against them (`doc/results/boundary.rst`). The resistivity study of whole paths comes next. The design is described in `doc/design.rst`, and what is still open stands in `signoff/pending`.

## Set-up

Both commands create a virtual environment in `.venv` inside the checkout and work with an empty HOME.

| Command | What it does |
|---|---|
| `make lib` | characterises every built cell with ngspice on its committed grid, writes `lib/cells/CELL.lib` and merges one library per flavour into `build/lib/oswirepath_{R,L,SL}_tt.lib` |
| `make test` | runs the unit tests |

`make -j8 lib` runs one ngspice process per cell on eight cores, FAx1 first because it takes longest (a fresh run of all 21 cells took 42 minutes, set by FAx1 SL). A cell whose `lib/cells/CELL.lib` is removed first is characterised afresh, with the interval check that grows its grid where the tables miss between points. The user who outgrows one machine can pass a scheduler prefix, for example `make -j RUN="srun -n1 -c1" lib`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| OpenSTA (`sta`) | reading the libraries, path timing, SPEF and SDF |
| Yosys | reading the libraries and mapping a small adder onto each |
| `signoff` | the project's sign-off |
| Python 3.11 with venv, make | the flow (`.ci/run` installs `python3-venv` and `make` where they are missing) |

The kit is found through `$FLOW_HOME` (OpenROAD-flow-scripts, for the ASAP7 Liberty, LEF and `setRC.tcl`) and `$PDK_ROOT` (the ASAP7 cell netlists and BSIM-CMG models).

## Sign-off

`signoff run signoff/oswirepath.toml` judges the libraries against fresh ngspice runs and against the kit's own tables, and holds our own figures (the SPEF hand check, the path error at nominal resistance, the deck cross-check and the boundary prediction) to the locked specification. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `make signoff` characterises the CI sample, merges the libraries, runs the pin runs that the `boundary` bench needs and runs it.

## Other targets

| Target | What it does |
|---|---|
| `make cells` | characterises every built cell into `build/` and copies the Liberty into `lib/cells/` |
| `make sample` | characterises the fixed CI sample (INVx1 and BUFx8 in R, XOR2xp5 in L, AOI22xp33 in SL) into `build/cells/` for the sign-off's rebuilt check |
| `make merge` | merges the committed cells into one library per flavour |
| `make bench` | prints transients, table points, their ratio, ngspice processes, CPU seconds and CPU seconds per transient for each cell, and fails above the count cap |
| `make recell-CELL` | writes one committed cell again from its last characterisation in `build/char/CELL` and merges (the Liberty faults' build) |
| `make rechar-CELL` | characterises one committed cell again on its committed grid in `build/rechar/CELL`, writes it and merges; for FAx1 R (the FAx1 fault's build) only the CI->CON pin pair runs again and the rest of the committed file is kept |
| `make recheck-CELL` | characterises again the pin pairs that the Makefile names for the cell kind (FAx1's SN pairs) on their committed grids with the interval check, splices them into the committed file and installs it, or leaves the cell out with its row where a table still misses |
| `make timing` | writes the SPEF of the 24 sample path designs in `tests/cases/designs` at nominal resistance, times them in OpenSTA, prints each stage table and fails on a metal 1 `report_dcalc` gap that `signoff/pending` does not list as `stages:rho4/DESIGN` with its worst gap |
| `make pins` | runs only the pin capacitance run of every committed cell on its committed grid and writes the input pin groups into `lib/cells/CELL.lib`, keeping every timing group |
| `make pincap-study` | the pin capacitance study: four drivers into every input pin over metal 1 and metals 2-3 at rho4 and rho5 on the stage bench, one ngspice process per key, written to `doc/results/pin_capacitance.rst` |
| `make pincap-sample` | runs the study's fixed CI sample of 24 cases and fails where it differs from the committed study or where the library's pin figures are not the ones the study judged |
| `make designs` | draws the sample design descriptions again from their seeds |
| `make paths` | the nominal run: every design of `designs/set.toml` (four chains per flavour, ten lengths, both layer groups, 240 designs) timed at rho4, played back in ngspice and compared stage by stage, one target per design; writes `doc/results/paths_nominal.rst`, `.csv` and `.png` and fails on a path past the `path_error` bound |
| `make pin-figures` | times and plays back the 180 designs of the nine chains that the CI sample does not use, with each pin capacitance figure written, and writes the choice to `doc/results/pin_figure_paths.rst` |
| `make bench-paths` | plays back the 12-stage 200 um metals 2-3 design at rho5 and prints its transients and CPU time against the 60 s playback budget |
| `make boundary` | the driver and wire boundary: 420 single-stage benches (every flavour, the seven drivers, the smallest and largest input pin, both layer groups, five scenarios) at 16 lengths to 1 mm, one ngspice process per key, and the prediction against each; writes `doc/results/boundary.rst`, `.csv` and two plots |
| `make boundary-pins` | the pin runs of the receiving cells that the sign-off's `boundary` bench needs |
| `make report` | writes `doc/results/kit_error.rst` and one error histogram per flavour from the last sign-off run |
