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

# Views written from the sizing record, committed and fresh
SCHEMATICS := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym)
BENCHES := benches/dc.sp benches/step.sp benches/mc.sp benches/mc_low.sp benches/noise.sp \
    benches/isolation.sp tests/faults/quarter_load.patch
SCHEMATIC_VIEWS := $(SCHEMATICS:%=build/views/%)
BENCH_VIEWS := $(patsubst benches/%,build/views/benches/%,$(BENCHES:tests/faults/%=build/views/faults/%))
VIEWS := $(SCHEMATIC_VIEWS) $(BENCH_VIEWS) build/views/veriloga/rl_pixel.va

.PHONY: all netlists layout tables check-prediction benches size test unit signoff pending clean
.DELETE_ON_ERROR:

JOBS ?= $(shell nproc 2>/dev/null || echo 1)

all: tables build/views/pixel.sizing netlists layout $(VIEWS)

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

# The sizer's record. It follows the tables, so the store is a normal prerequisite. The top level
# must run serially, so that `tables`, which runs its own parallel make, has built the store first.
SIZER_SOURCES := spec/pixel.spec signoff/logpixel.limits.toml signoff/logpixel.toml signoff/pending \
    bin/rainlight lib/rainlight/size.tcl lib/rainlight/predict.tcl lib/rainlight/settle.tcl \
    lib/rainlight/geometry.tcl lib/rainlight/rules.tcl lib/rainlight/check.tcl lib/rainlight/benches.tcl \
    lib/rainlight/spec.tcl lib/rainlight/sizing.tcl

build/views/pixel.sizing: $(SIZER_SOURCES) $(STORE)
	@mkdir -p build/views
	bin/rainlight size -j $(JOBS) spec/pixel.spec $@

# The committed record, refreshed by hand from a fresh sizing
size: tables build/views/pixel.sizing
	cp build/views/pixel.sizing $(SIZING)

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

# Views made from the sizing record. The build writes fresh copies under build/views, which signoff
# holds equal to the committed ones, and only `make schematic` and `make benches` write those.
SCHEMATIC_SOURCES := $(SIZING) bin/rainlight lib/rainlight/schematic.tcl lib/rainlight/sizing.tcl

.PHONY: schematic
schematic: $(SCHEMATICS)

$(SCHEMATICS) &: $(SCHEMATIC_SOURCES)
	bin/rainlight schematic $(SIZING) xschem

$(SCHEMATIC_VIEWS) &: $(SCHEMATIC_SOURCES)
	@mkdir -p build/views/xschem
	bin/rainlight schematic $(SIZING) build/views/xschem

# Testbenches and the quarter-load fault patch, written from the sizing record and the limits
BENCH_SOURCES := $(SIZING) signoff/logpixel.limits.toml bin/rainlight lib/rainlight/benches.tcl \
    lib/rainlight/spec.tcl lib/rainlight/sizing.tcl

benches: $(BENCHES)

$(BENCHES) &: $(BENCH_SOURCES)
	bin/rainlight benches $(SIZING) benches

$(BENCH_VIEWS) &: $(BENCH_SOURCES)
	bin/rainlight benches $(SIZING) build/views/benches build/views/faults

# The Verilog-A model of the pixel, fitted to the predictor at every corner and compiled by
# OpenVAF. Only `make veriloga` writes the committed copy.
MODEL_SOURCES := $(SIZING) signoff/logpixel.toml signoff/logpixel.limits.toml bin/rainlight \
    lib/rainlight/model.tcl lib/rainlight/predict.tcl lib/rainlight/settle.tcl lib/rainlight/check.tcl \
    lib/rainlight/geometry.tcl lib/rainlight/sizing.tcl lib/rainlight/spec.tcl
MODEL_VIEW := build/views/veriloga/rl_pixel.va
OSDI := build/veriloga/rl_pixel.osdi

.PHONY: veriloga check-model
veriloga: veriloga/rl_pixel.va

veriloga/rl_pixel.va: $(MODEL_SOURCES) $(STORE)
	bin/rainlight views $(SIZING) .

$(MODEL_VIEW): $(MODEL_SOURCES) $(STORE)
	bin/rainlight views $(SIZING) build/views

$(OSDI): $(MODEL_VIEW)
	bin/rainlight compile-model $< $@

# The model against the transistor-level pixel at tt 27 C, ss -20 C and ff 85 C
check-model: tables $(OSDI)
	bin/rainlight check-model -j $(JOBS) $(OSDI)

# The datasheet and its pictures, from the last whole signoff run. Only `make datasheet` writes
# the committed copies.
DATASHEET_RUN := build/signoff/logpixel

.PHONY: datasheet
datasheet: tables build/gds/rl_tile.gds
	bin/rainlight views $(SIZING) . $(DATASHEET_RUN)

# The linear-log pixel study. Its views are written from design/linlog.sizing, and only
# `make linlog-views` writes the committed ones; the fresh copies go to build/views/xschem, where
# signoff's rebuilt check holds them equal to the committed ones with the other schematics.
# `make linlog` runs the study's benches of every record (not a test, about 5 minutes on 8 cores).
LINLOG_SIZING := design/linlog.sizing
LINLOG_RECORDS := $(LINLOG_SIZING) $(sort $(wildcard study/linlog/*.sizing))
LINLOG_SOURCES := $(LINLOG_SIZING) bin/rainlight lib/rainlight/linlog.tcl lib/rainlight/schematic.tcl \
    lib/rainlight/sizing.tcl
LINLOG_VIEWS := xschem/rl_ll_pixel.sch xschem/rl_ll_pixel.sym
LINLOG_FRESH := $(LINLOG_VIEWS:%=build/views/%)

.PHONY: linlog linlog-views
linlog: tables
	bin/rainlight linlog-study -j $(JOBS) --mc $(basename $(notdir $(LINLOG_SIZING))) build/linlog $(LINLOG_RECORDS)

linlog-views: $(LINLOG_VIEWS)

$(LINLOG_VIEWS) &: $(LINLOG_SOURCES)
	bin/rainlight linlog-views $(LINLOG_SIZING) xschem

$(LINLOG_FRESH) &: $(LINLOG_SOURCES)
	bin/rainlight linlog-views $(LINLOG_SIZING) build/views/xschem > /dev/null

# Schematic netlists for LVS and the benches
netlists: $(NETLISTS)

# xschem finds the cells' own symbols through XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc
# appends to its library path; without it the tile's pixels are left out as missing.
build/xschem/%.spice: build/views/xschem/%.sch $(SCHEMATIC_VIEWS)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/views/xschem \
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

# The guard ring rule on the tile, by KLayout. signoff's own decks are for digital blocks, so
# this stands in for them (signoff/pending, brief:guard_ring_own_deck).
.PHONY: guard-ring
guard-ring: build/gds/rl_tile.gds rules/guard_ring.drc
	bin/rainlight guard-ring build/gds/rl_tile.gds rl_tile build/guard_ring/rl_tile.lyrdb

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

print_pending = echo "Open rows in signoff/pending:"; grep -vE '^\s*(\#|$$)' signoff/pending || true

pending:
	@$(print_pending)

# The open rows are printed whether or not sign-off passed. The recipe must not name $(MAKE),
# because make -n runs such a line, and signoff with it.
# After sign-off the datasheet is written again from that run, and its figures must agree with
# the committed one's to their printed precision.
test: unit check-prediction build/views/pixel.sizing netlists layout guard-ring $(VIEWS) $(LINLOG_FRESH) check-model
	@status=0; signoff run signoff/logpixel.toml || status=$$?; \
	$(print_pending); \
	if [ $$status = 0 ]; then \
	    bin/rainlight views $(SIZING) build/views $(DATASHEET_RUN) && \
	    bin/rainlight compare-datasheet doc/datasheet.md build/views/doc/datasheet.md || status=1; \
	fi; \
	exit $$status

clean:
	rm -rf build
