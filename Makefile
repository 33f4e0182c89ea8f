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

.PHONY: all netlists layout test unit signoff pending clean
.DELETE_ON_ERROR:

all: netlists layout build/views/xschem/rl_tile.sym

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

$(LAYOUTS) &: layout/pixel.tcl layout/colbias.tcl layout/tile.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/gds build/mag build/runs/magic
	cd build/runs/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/tile.tcl < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell" >&2; exit 1; }; done
	@test -s build/lef/rl_tile.lef || { echo "no LEF for rl_tile" >&2; exit 1; }

# Tests
unit:
	tclsh tests/all.tcl

signoff: netlists layout
	signoff run signoff/logpixel.toml

pending:
	@echo "Open rows in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# The open rows are printed whether or not sign-off passed
test: unit netlists layout build/views/xschem/rl_tile.sym
	@status=0; signoff run signoff/logpixel.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
