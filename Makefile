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

all: netlists layout

# Schematic netlists for LVS and the benches
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# Layout
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/pixel.tcl layout/colbias.tcl layout/tile.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/gds build/mag build/runs/magic
	cd build/runs/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/tile.tcl < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell" >&2; exit 1; }; done

# Tests
unit:
	tclsh tests/all.tcl

signoff: netlists layout
	signoff run signoff/logpixel.toml

pending:
	@echo "Open rows in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

test: unit signoff pending

clean:
	rm -rf build
