# oswirepath flow. Every ngspice job is one target with its own folder, so make -j is the job control.

PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
OSW := $(PYTHON) -m oswirepath.cli
RUN ?=

FLAVOURS := R L SL
# longest first, so that make -j starts them first; FAx1 bounds the library's wall time
BUILT := FAx1 AOI22xp33 MAJIxp5 XOR2xp5 BUFx8 NAND2xp33 INVx1
CELLS := $(foreach base,$(BUILT),$(foreach flavour,$(FLAVOURS),$(base)_ASAP7_75t_$(flavour)))

# CI sample: a fixed list, never chosen by the commit, longest first
SAMPLE := AOI22xp33_ASAP7_75t_SL XOR2xp5_ASAP7_75t_L BUFx8_ASAP7_75t_R INVx1_ASAP7_75t_R

LIBS := $(foreach flavour,$(FLAVOURS),build/lib/oswirepath_$(flavour)_tt.lib)

# path designs of the CI sample: one chain per flavour (seed, stages), both layer groups, four lengths
DESIGN_CHAINS := R:8: L:7: SL:3:12
DESIGN_GROUPS := m1 m2m3
DESIGN_LENGTHS := 0.162 18.6 90.6 200
chain_name = path_$(word 1,$(subst :, ,$(1)))_$(word 2,$(subst :, ,$(1)))
TIMING_SAMPLE := $(foreach chain,$(DESIGN_CHAINS),$(foreach group,$(DESIGN_GROUPS),$(foreach length,$(DESIGN_LENGTHS),\
	tests/cases/designs/$(call chain_name,$(chain))_$(group)_$(subst .,p,$(length)).toml)))

.PHONY: all lib cells merge pins pincap-study pincap-sample sample test bench bench-sample signoff report designs timing \
	paths pin-figures bench-paths boundary boundary-pins clean
.SECONDARY:
.DELETE_ON_ERROR:

all: lib

$(VENV)/stamp: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# characterisation and per-cell Liberty; a committed cell keeps its grid and skips the
# interval check, and make fresh-CELL lets the next run refine it afresh
build/char/%/measure.csv: $(VENV)/stamp
	$(RUN) $(OSW) characterize $* --out build/char/$* $(if $(wildcard lib/cells/$*.lib),--grid lib/cells/$*.lib)

build/cells/%.lib: build/char/%/measure.csv
	$(OSW) liberty $* --char build/char/$* --out $@

# the committed per-cell files come from a full run; a cell whose tables miss between points
# is left out and must stand in signoff/pending
cells: $(addprefix build/cells/,$(addsuffix .lib,$(CELLS)))
	$(OSW) install $(CELLS)

# a cell characterised afresh, with the interval check, on the next make cells
fresh-%:
	rm -rf build/char/$* build/cells/$*.lib build/cells/$*.miss lib/cells/$*.lib

lib: cells
	$(MAKE) merge

# one committed cell written again from its last characterisation, then merged (a fault's build)
recell-%: $(VENV)/stamp
	$(OSW) liberty $* --char build/char/$* --out lib/cells/$*.lib
	$(MAKE) merge

# one committed cell characterised again on its committed grid, written and merged (a fault's
# build that reaches the netlist); where pin pairs are named only they run again, and every other
# group of the committed file is kept
RECHAR_PAIRS_FAx1_ASAP7_75t_R := CI->CON

rechar-%: $(VENV)/stamp
	rm -rf build/rechar/$*
	$(RUN) $(OSW) characterize $* --out build/rechar/$* --grid lib/cells/$*.lib \
		$(if $(RECHAR_PAIRS_$*),--pairs $(foreach pair,$(RECHAR_PAIRS_$*),'$(pair)'))
	$(OSW) liberty $* --char build/rechar/$* --out lib/cells/$*.lib \
		$(if $(RECHAR_PAIRS_$*),--keep lib/cells/$*.lib)
	$(MAKE) merge

# the pin pairs of one committed cell characterised again on their committed grids with the
# interval check, which may refine them, and written with every other group of the committed file
# kept; install puts it in lib/cells, or leaves the cell out with its row where a table misses.
# FAx1's SN pairs were run so when the share of SN's load on CON changed.
RECHECK_PAIRS_FAx1 := A->SN B->SN CI->SN

recheck-%: $(VENV)/stamp
	$(if $(RECHECK_PAIRS_$(firstword $(subst _ASAP7_, ,$*))),,$(error no RECHECK_PAIRS_ entry names the pairs of $*))
	rm -rf build/recheck/$* build/cells/$*.lib build/cells/$*.miss
	$(RUN) $(OSW) characterize $* --out build/recheck/$* --grid lib/cells/$*.lib --check \
		--pairs $(foreach pair,$(RECHECK_PAIRS_$(firstword $(subst _ASAP7_, ,$*))),'$(pair)')
	$(OSW) liberty $* --char build/recheck/$* --out build/cells/$*.lib --keep lib/cells/$*.lib
	$(OSW) install $*

# the code and decks that the pin runs and the study's results come from
STUDY_SOURCES := $(wildcard oswirepath/*.py oswirepath/cells/*.py oswirepath/paths/*.py templates/*.sp)

# the pin capacitance run alone, on the committed grid, written into the committed cell file with
# every timing group kept; make pins runs it for every cell
build/pins/%/pincap.csv: $(VENV)/stamp $(STUDY_SOURCES)
	$(RUN) $(OSW) characterize $* --out build/pins/$* --grid lib/cells/$*.lib --pins-only

pins-%: $(VENV)/stamp
	rm -rf build/pins/$*
	$(MAKE) build/pins/$*/pincap.csv
	$(MAKE) pinlib-$*

pinlib-%: $(VENV)/stamp
	$(OSW) liberty $* --char build/pins/$* --keep lib/cells/$*.lib --pins-only --out lib/cells/$*.lib

pins: $(addprefix pins-,$(CELLS))
	$(MAKE) merge

# The pin capacitance study: every key (driver, receiving pin, layer group, scenario) is one
# ngspice process on the stage bench. Its key list comes from the committed cells.
ifneq ($(filter pincap-study,$(MAKECMDGOALS)),)
include build/pinstudy/keys.mk
endif

build/pinstudy/keys.mk: $(VENV)/stamp
	mkdir -p $(@D)
	$(OSW) pinstudy-keys > $@

build/pinstudy/%/result.csv: $(addprefix build/pins/,$(addsuffix /pincap.csv,$(CELLS))) $(STUDY_SOURCES)
	$(RUN) $(OSW) pinstudy-run $* --out build/pinstudy/$*

pincap-study: $(foreach key,$(PINSTUDY_KEYS),build/pinstudy/$(key)/result.csv)
	$(OSW) pinstudy-report build/pinstudy --out doc/results --run "$$(git describe --always --dirty)"

# the CI sample of the study: 24 cases over 200 um of metal 1, against the committed study
PINCAP_SAMPLE := $(foreach driver,INVx1 NAND2xp33,$(foreach receiver,INVx1.A NAND2xp33.B,\
	$(foreach scenario,rho4 rho5,R-$(driver)-$(receiver)-m1-$(scenario))))

build/pinsample/%/result.csv: build/pins/INVx1_ASAP7_75t_R/pincap.csv build/pins/NAND2xp33_ASAP7_75t_R/pincap.csv \
		$(STUDY_SOURCES)
	$(RUN) $(OSW) pinstudy-run $* --out build/pinsample/$* --lengths 200

pincap-sample: $(foreach key,$(PINCAP_SAMPLE),build/pinsample/$(key)/result.csv)
	$(OSW) pinstudy-sample build/pinsample

# The boundary benches: every key (flavour, driver, receiving pin, layer group, scenario) is one
# ngspice process over the 16 lengths to 1 mm. The key list, slowest first, comes from the
# committed cells, and each key depends on its receiving cell's file and pin run, whose side state
# the receiving pin is held in.
ifneq ($(filter boundary boundary-pins signoff,$(MAKECMDGOALS)),)
include build/boundary/keys.mk
endif

# the bench side alone, so that a change of the prediction or the page runs no ngspice again
BOUNDARY_SOURCES := $(wildcard oswirepath/tools.py oswirepath/cells/*.py oswirepath/paths/wires.py \
	oswirepath/paths/spef.py templates/stage.sp templates/stage_runs.sp oswirepath/study/__init__.py \
	oswirepath/study/boundary.py)

build/boundary/keys.mk: $(VENV)/stamp $(wildcard lib/cells/*.lib) oswirepath/study/boundary.py
	mkdir -p $(@D)
	$(OSW) boundary-keys > $@

build/boundary/%/result.csv: $(BOUNDARY_SOURCES)
	$(RUN) $(OSW) boundary-run $* --out build/boundary/$* --of $(words $(BOUNDARY_KEYS))

boundary: $(foreach key,$(BOUNDARY_KEYS),build/boundary/$(key)/result.csv) $(LIBS)
	$(OSW) boundary-report build/boundary --out doc/results --run "$$(git describe --always --dirty)"

# the pin runs of the receiving cells of the boundary bench's sample, which sign-off runs
boundary-pins: $(BOUNDARY_SAMPLE_PINS)

# libraries of each flavour from the committed cells, with a lookup template for each table shape
.SECONDEXPANSION:
build/lib/oswirepath_%_tt.head: $(VENV)/stamp $$(sort $$(wildcard lib/cells/*_$$*.lib))
	$(OSW) header $* $(filter lib/cells/%,$^) --out $@

build/lib/oswirepath_%_tt.lib: build/lib/oswirepath_%_tt.head $$(sort $$(wildcard lib/cells/*_$$*.lib))
	cat $^ > $@
	echo "}" >> $@

merge: $(LIBS)

sample: $(addprefix build/cells/,$(addsuffix .lib,$(SAMPLE)))

test: $(VENV)/stamp
	$(PYTHON) -m pytest -q -rxX tests

bench: $(addprefix build/char/,$(addsuffix /measure.csv,$(CELLS)))
	$(OSW) bench $(CELLS)

bench-sample: $(addprefix build/char/,$(addsuffix /measure.csv,$(SAMPLE)))
	$(OSW) bench $(SAMPLE)

signoff: merge sample boundary-pins
	signoff run signoff/oswirepath.toml

# error tables and histograms from the last sign-off run; run it right after that sign-off,
# because the commit it names is the tree's at report time
report: $(VENV)/stamp
	$(PYTHON) -m oswirepath.cells.report --signoff build/signoff/oswirepath --out doc/results --run "$$(git describe --always --dirty)"

# the CI sample's design descriptions, drawn again from their seeds (committed in tests/cases/designs)
designs: merge
	$(foreach chain,$(DESIGN_CHAINS),$(foreach group,$(DESIGN_GROUPS),$(foreach length,$(DESIGN_LENGTHS),\
		$(OSW) design $(word 1,$(subst :, ,$(chain))) --seed $(word 2,$(subst :, ,$(chain))) \
		$(if $(word 3,$(subst :, ,$(chain))),--stages $(word 3,$(subst :, ,$(chain)))) \
		--group $(group) --length $(length) --out tests/cases/designs &&))) true

# SPEF, OpenSTA timing and the stage table of every sample design at nominal resistance
timing: merge
	$(OSW) timing $(TIMING_SAMPLE) --scenario rho4 --complete

# flat subcircuits of each flavour, which write_path_spice and our own path deck read
FLATS := $(foreach flavour,$(FLAVOURS),build/flat/$(flavour).sp)

build/flat/%.sp: $(VENV)/stamp
	$(OSW) netlist $* --out $@

PATH_SOURCES := $(wildcard oswirepath/*.py oswirepath/cells/*.py oswirepath/paths/*.py templates/sta_stages.tcl)

# The nominal run: every design of the committed set at rho4, one target and folder per design
ifneq ($(filter paths,$(MAKECMDGOALS)),)
include build/paths/designs.mk
endif

build/paths/designs.mk: designs/set.toml $(LIBS)
	mkdir -p $(@D)
	$(OSW) design-set --out build/paths/designs > $@

build/paths/rho4/%/result.csv: build/paths/designs/%.toml $(FLATS) $(LIBS) $(PATH_SOURCES)
	$(RUN) $(OSW) playback $< --scenario rho4 --out build/paths --of $(words $(PATH_DESIGNS))

paths: $(foreach design,$(PATH_DESIGNS),build/paths/rho4/$(design)/result.csv)
	$(OSW) paths-report build/paths/rho4 $(PATH_DESIGNS) --out doc/results --run "$$(git describe --always --dirty)"

# The chains of the set that the CI sample does not use, timed with each pin figure written and
# played back, which chose the written figure; the sample's chains stay out, so the paths bench
# judges the figure on paths it was not chosen on
PIN_FIGURES := full delay slew
SAMPLE_CHAINS := $(foreach chain,$(DESIGN_CHAINS),$(call chain_name,$(chain))_%)
FIGURE_DESIGNS = $(filter-out $(SAMPLE_CHAINS),$(PATH_DESIGNS))

ifneq ($(filter pin-figures,$(MAKECMDGOALS)),)
include build/paths/designs.mk
endif

build/figures/%/oswirepath_R_tt.lib: $(LIBS)
	$(OSW) figure-library $* --out build/figures/$*

define figure_rule
build/figures/$(1)/paths/rho4/%/result.csv: build/paths/designs/%.toml build/figures/$(1)/oswirepath_R_tt.lib \
		$(FLATS) $(PATH_SOURCES)
	$$(RUN) $$(OSW) playback $$< --libraries build/figures/$(1) --out build/figures/$(1)/paths
endef
$(foreach figure,$(PIN_FIGURES),$(eval $(call figure_rule,$(figure))))

pin-figures: $(foreach figure,$(PIN_FIGURES),$(foreach design,$(FIGURE_DESIGNS),\
		build/figures/$(figure)/paths/rho4/$(design)/result.csv))
	$(OSW) figures-report build/figures $(PIN_FIGURES) --designs $(FIGURE_DESIGNS) --out doc/results \
		--run "$$(git describe --always --dirty)"

# the longest playback of the plan, 12 stages over 200 um of metals 2-3 at rho5, against its 60 s budget
bench-paths: $(FLATS) $(LIBS)
	$(OSW) playback tests/cases/designs/path_SL_3_m2m3_200.toml --scenario rho5 --out build/bench_paths --budget-s 60

clean:
	rm -rf build
