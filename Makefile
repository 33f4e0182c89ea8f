# rainlight-sizer

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

SIZING := design/pixel.sizing
CELLS := rl_pixel rl_colbias rl_tile
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layout tables check-prediction benches test unit signoff pending clean
.DELETE_ON_ERROR:

JOBS ?= $(shell nproc 2>/dev/null || echo 1)

all: tables netlists layout build/views/xschem/rl_tile.sym benches

# Characterisation tables, one run each, side by side, merged into one SQLite store. The
# mismatch runs are the longest, so they are listed first.
TRANSISTORS := nfet_03v3_nvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8
JUNCTIONS := diode_pw2nd_05v5
SOURCES := nfet_01v8_lvt
CORNER_NAMES := $(foreach process,tt ss ff sf fs,$(foreach temperature,m20 27 85,$(process)_$(temperature)))
TABLES := $(foreach device,$(TRANSISTORS) $(JUNCTIONS),$(CORNER_NAMES:%=build/tables/$(device)/%.db))
# A mismatch run serves the three temperatures of its process
MISMATCH_TABLES := $(foreach device,$(TRANSISTORS),$(foreach process,tt ss ff sf fs,build/tables/$(device)/$(process).mismatch.db))
SOURCE_TABLES := $(foreach device,$(SOURCES),$(CORNER_NAMES:%=build/tables/$(device)/%.source.db))
TABLE_SOURCES := bin/rainlight lib/rainlight/tables.tcl lib/rainlight/ngspice.tcl lib/rainlight/store.tcl \
    lib/rainlight/bins.tcl lib/rainlight/grid.tcl
STORE := build/tables/tables.db

# DEVICE/PROCESS_TEMPERATURE as the command's arguments, m20 being -20 C
table_arguments = $(patsubst %/,%,$(dir $(1))) $(subst _, ,$(subst _m,_-,$(notdir $(1))))

tables:
	@$(MAKE) --no-print-directory -j$(JOBS) $(STORE)

# The wall time of each run, summed by device and kind, goes to build/tables/profile.txt
$(STORE): $(MISMATCH_TABLES) $(TABLES) $(SOURCE_TABLES)
	bin/rainlight store > /dev/null
	bin/rainlight profile > build/tables/profile.txt

# The shorter stem wins, so mismatch and source tables take their own rules
build/tables/%.mismatch.db: $(TABLE_SOURCES)
	bin/rainlight mismatch $(subst /, ,$*) > /dev/null

build/tables/%.source.db: $(TABLE_SOURCES)
	bin/rainlight source $(call table_arguments,$*) > /dev/null

build/tables/%.db: $(TABLE_SOURCES)
	bin/rainlight characterise $(call table_arguments,$*) > /dev/null

check-prediction: tables build/xschem/rl_pixel.spice
	bin/rainlight check-prediction -j $(JOBS)

# The shipped record's pixel rows alone, which the slope_factor fault runs
.PHONY: check-prediction-pixel
check-prediction-pixel: tables build/xschem/rl_pixel.spice
	bin/rainlight check-prediction -j $(JOBS) --pixel

# The pixel predictor against the direct dc sweep, timed side by side on one core; not a test
.PHONY: bench-predict
bench-predict: tables
	bin/rainlight bench-predict

# Plots for doc/, drawn by gnuplot from the tables
.PHONY: plots
plots: doc/gmid_tt_27.png

doc/gmid_tt_27.png: lib/rainlight/plot.tcl | tables
	bin/rainlight plot-gmid tt 27 $@

# Schematic views, made from the sizing record
SCHEMATICS := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym)

.PHONY: schematic
schematic: $(SCHEMATICS)

SCHEMATIC_SOURCES := $(SIZING) bin/rainlight lib/rainlight/schematic.tcl lib/rainlight/sizing.tcl

$(SCHEMATICS) &: $(SCHEMATIC_SOURCES)
	bin/rainlight schematic $(SIZING) xschem

# A fresh copy of the views, which signoff holds equal to the committed ones
build/views/xschem/rl_tile.sym: $(SCHEMATIC_SOURCES)
	@mkdir -p build/views/xschem
	bin/rainlight schematic $(SIZING) build/views/xschem

# Testbenches and the quarter-load fault patch, written from the sizing record and the limits
BENCHES := benches/dc.sp benches/step.sp benches/mc.sp benches/mc_low.sp tests/faults/quarter_load.patch
BENCH_SOURCES := $(SIZING) signoff/logpixel.limits.toml bin/rainlight lib/rainlight/benches.tcl \
    lib/rainlight/spec.tcl lib/rainlight/sizing.tcl

benches: $(BENCHES)

$(BENCHES) &: $(BENCH_SOURCES)
	bin/rainlight benches $(SIZING) benches

build/views/benches/dc.sp: $(BENCH_SOURCES)
	bin/rainlight benches $(SIZING) build/views/benches build/views/faults

# Schematic netlists for LVS and the benches
netlists: $(NETLISTS)

# xschem finds the cells' own symbols through XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc
# appends to its library path; without it the tile's pixels are left out as missing.
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< < /dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# Layout
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/pixel.tcl layout/colbias.tcl layout/tile.tcl layout/common.tcl $(SIZING) \
    lib/rainlight/geometry.tcl lib/rainlight/rules.tcl lib/rainlight/grid.tcl lib/rainlight/sizing.tcl
	@mkdir -p build/gds build/mag build/runs/magic
	cd build/runs/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/tile.tcl < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell" >&2; exit 1; }; done
	@test -s build/lef/rl_tile.lef || { echo "no LEF for rl_tile" >&2; exit 1; }

# The committed LEF view, refreshed by hand from a fresh layout
.PHONY: lef
lef: build/gds/rl_tile.gds
	cp build/lef/rl_tile.lef lef/rl_tile.lef

# The tile of each record in tests/cases/layout drawn and judged in a scratch copy; not a test
.PHONY: layout-records
layout-records:
	study/layout_records.sh

# Tests
unit: tables
	tclsh tests/all.tcl

signoff: netlists layout
	signoff run signoff/logpixel.toml

pending:
	@echo "Open rows in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# The open rows are printed whether or not sign-off passed
test: unit check-prediction netlists layout build/views/xschem/rl_tile.sym build/views/benches/dc.sp
	@status=0; signoff run signoff/logpixel.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
