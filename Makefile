# ----------------------------------------------------------------------------
# Makefile   netlists, layouts, tests and sign-off of seg6
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must point to the folder that holds sky130A and ihp-sg13g2)
endif

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SG13G2RC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS_SKY130 := icomp unit seg6
CELLS_SG13G2 := icomp unit
LAID_SKY130  := icomp
KITS         := sky130 sg13g2
JOBS         ?= $(shell nproc)

NETLISTS  := $(CELLS_SKY130:%=build/netlist/sky130/%.spice) \
             $(CELLS_SG13G2:%=build/netlist/sg13g2/%.spice)
BENCHES   := $(KITS:%=build/benches/%/cells.spice)
LAYOUTS   := $(LAID_SKY130:%=build/layout/sky130/%.gds)
TABLES    := $(KITS:%=build/tables/%/tables.txt)
CONSTANTS := $(KITS:%=build/constants/%.txt)
SIZED     := $(KITS:%=build/sizes/%.tcl)
CELLSIZER := tclsh cellsizer/cellsizer
PYTHON    := $(or $(PYTHON_EXE),python3)
TOOL      := cellsizer/cellsizer $(wildcard cellsizer/*.tcl)

# decimated tables committed as test cases
CASES     := tt/27,ss/-40,ss/125
DECIMATE  := 4

.PHONY: all netlists layouts tables constants sizing resize proofs cases sigma rings sizes decoder schematics test signoff sky130-cores compare characterise clean

all: netlists layouts tables constants sizing

netlists: $(NETLISTS) $(BENCHES)

layouts: $(LAYOUTS)

tables: $(TABLES)

constants: $(CONSTANTS)

# The kits are sized side by side, each on one thread.
sizing: tables constants
	$(MAKE) -j2 $(SIZED)

# ---------------------------------------------------------------- netlists

# xschem exits 1 without a netlist when HOME has no .xschem folder. The
# kit's folder of the project is added to the symbol path, so that a cell
# finds the symbols of the cells below it.
build/netlist/sky130/%.spice: xschem/sky130/%.sch $(wildcard xschem/sky130/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem/sky130' -o $(@D) $<
	@test -s $@

# The segment netlist holds every cell below it.
build/netlist/sky130/seg6.spice: $(wildcard xschem/sky130/*.sch)

# The SG13G2 symbols write M lines for LVS, which ngspice cannot run on the
# kit's subcircuit models, so the cell is written as a subcircuit of X lines.
build/netlist/sg13g2/%.spice: xschem/sg13g2/%.sch $(wildcard xschem/sg13g2/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(SG13G2RC) -n -s -q -x --tcl 'set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# The decision testbenches take their bias, cells and settling time from
# the sizes and predictions.
build/benches/%/cells.spice: sizes/%.tcl sizes/%_predictions.txt kits/%.tcl $(TOOL)
	$(CELLSIZER) cells $*

# ---------------------------------------------------------------- layouts

build/layout/sky130/%.gds: layout/sky130/%.tcl $(wildcard layout/sky130/lib*.tcl) sizes/sky130.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@

# ---------------------------------------------------------------- tables

build/tables/%/tables.txt: kits/%.tcl $(TOOL)
	$(CELLSIZER) tables $* -jobs $(JOBS)

cases:
	$(foreach kit,$(KITS),$(CELLSIZER) tables $(kit) -jobs $(JOBS) -decimate $(DECIMATE) \
	    -points $(CASES) -out tests/cases/tables/$(kit) -work build/tables/run/cases/$(kit) &&) true
	$(foreach kit,$(KITS),$(CELLSIZER) constants $(kit) -out tests/cases/constants \
	    -work build/constants/run/cases &&) true

# ---------------------------------------------------------------- constants

build/constants/%.txt: kits/%.tcl $(TOOL)
	$(CELLSIZER) constants $*

# ---------------------------------------------------------------- sizes

# The tool writes into build/sizes, and a test holds the result against the
# committed sizes and predictions. 'make resize' rewrites the committed ones.
# A target that no size meets is written as the best design with its UNMET
# lines, which signoff/pending must hold.
build/sizes/%.tcl: targets/%.tcl build/tables/%/tables.txt build/constants/%.txt $(TOOL)
	$(CELLSIZER) size $* targets/$*.tcl -best 1

resize: tables constants
	$(foreach kit,$(KITS),$(CELLSIZER) size $(kit) targets/$(kit).tcl -best 1 -out sizes &&) true

# ---------------------------------------------------------------- checks

# sized unit cell against ngspice
proofs: sizing
	$(foreach kit,$(KITS),$(CELLSIZER) prove $(kit) &&) true


# predicted sigma/I against a 200-instance mismatch run
sigma: tables constants
	$(foreach kit,$(KITS),$(CELLSIZER) sigma $(kit) &&) true

# every MOS of the built netlists against the sizes file, within 0.5 %
sizes: netlists
	$(foreach kit,$(KITS),$(CELLSIZER) check $(kit) &&) true

# the decoder and slice logic of the segment netlist at every code
decoder: netlists
	$(CELLSIZER) decoder sky130

# rewrites the sizes in the committed schematics and symbols, and draws the
# segment cells anew
schematics:
	$(foreach kit,$(KITS),$(CELLSIZER) xschem $(kit) &&) true

# The Python must hold the klayout module ($PYTHON_EXE on this machine).
rings: layouts
	$(PYTHON) layout/check_rings.py build/layout/sky130/icomp.gds icomp

test: all sizes
	tclsh tests/run.tcl

# comparator predictions against the last sign-off run of both kits
compare:
	tclsh tests/run.tcl signoff

# The testbenches of the SKY130 segment whose runs do not fit the CI time,
# the unit-width fault, and their figures against the predictions and by hand
characterise: all
	cores=$$($(MAKE) -s --no-print-directory sky130-cores) && \
	    signoff sim -j $$cores signoff/seg6_sky130_char.toml transfer mismatch calibrate settling \
	        --out build/signoff/seg6_sky130_char.sim && \
	    signoff run -j $$cores signoff/seg6_sky130_char.toml --only faults
	tclsh tests/run.tcl characterise

signoff: all
	cores=$$($(MAKE) -s --no-print-directory sky130-cores) && \
	    signoff run -j $$cores signoff/seg6_sky130.toml
	signoff run signoff/seg6_sg13g2.toml

# Sign-off starts as many simulations at once as it has cores, and one run of
# the SKY130 segment holds up to 3.24 GB ("seg6 CI time budget"). This prints
# how many cores the SKY130 run may take: no more than the free memory holds
# at 4 GB a run, after 6 GB kept for what runs beside it in CI (the SG13G2
# run, the sizing, the tests and CACE).
sky130-cores:
	@free=$$(awk '/^MemAvailable:/ { print int($$2 / 1048576) }' /proc/meminfo); \
	if [ -z "$$free" ]; then echo "/proc/meminfo gives no MemAvailable" >&2; exit 1; fi; \
	cores=$$(( (free - 6) / 4 )); \
	if [ $$cores -gt $$(nproc) ]; then cores=$$(nproc); fi; \
	if [ $$cores -lt 1 ]; then echo "$$free GB of free memory holds no run of the SKY130 segment" >&2; exit 1; fi; \
	echo $$cores

# ---------------------------------------------------------------- CACE

# CACE is installed from PyPI into a virtual environment of its own, pinned
# to one release. Each datasheet runs CACE_JOBS simulations at a time, each on
# one thread, and CACE's own summary is copied to build/cace/KIT/SHEET.md.
# The short form holds tt and the two extreme corners.
CACE_VERSION  := 2.13.0
VENV          := build/venv
CACE          := $(VENV)/bin/cace
CACE_JOBS     ?= 2
CACE_CELLS    := icomp unit
CACE_NETLISTS := $(foreach kit,$(KITS),$(CACE_CELLS:%=build/netlist/$(kit)/%.spice))

.PHONY: venv cace cace-short

venv: $(CACE)

$(CACE):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check cace==$(CACE_VERSION)
	@test -x $@

# Every datasheet runs even when one fails. CACE exits 2 when a result misses
# its limit, which the tests under tests/cace judge against their listed
# misses, and any other code is a run that failed. Each run folder is emptied
# first, and the summary and the results of each parameter are copied out.
define cace_sheets
	@mkdir -p $(KITS:%=build/cace/%)
	@status=0; for kit in $(KITS); do for sheet in $(1); do \
	    rm -rf build/cace/$$kit/$$sheet build/cace/$$kit/$$sheet.results build/cace/$$kit/$$sheet.md; \
	    OMP_NUM_THREADS=1 $(CACE) cace/$$kit/$$sheet.yaml -s schematic -j $(CACE_JOBS) \
	        --max-runs 1 --run-path build/cace/$$kit/$$sheet --no-progress-bar --no-plot \
	        > build/cace/$$kit/$$sheet.log 2>&1; code=$$?; \
	    echo "cace $$kit $$sheet: exit $$code, summary in build/cace/$$kit/$$sheet.md"; \
	    test $$code -eq 0 -o $$code -eq 2 || status=1; \
	    cp build/cace/$$kit/$$sheet/RUN_*/summary.md build/cace/$$kit/$$sheet.md || status=1; \
	    mkdir -p build/cace/$$kit/$$sheet.results; \
	    for folder in build/cace/$$kit/$$sheet/RUN_*/parameters/*; do \
	        cp $$folder/simulation_summary.csv build/cace/$$kit/$$sheet.results/$$(basename $$folder).csv || status=1; \
	    done; \
	done; done; exit $$status
endef

cace: $(CACE) $(CACE_NETLISTS)
	$(call cace_sheets,$(CACE_CELLS))

# The short form runs in CI, and its results are judged by tests/cace.
cace-short: $(CACE) $(CACE_NETLISTS)
	$(call cace_sheets,$(CACE_CELLS:%=%_short))
	tclsh tests/run.tcl cace

clean:
	rm -rf build
