# posxtal build, tests and typical benches

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := posxtal_gain posxtal_rbias posxtal_reg posxtal_bank posxtal_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlist test typical clean

all: typical

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and runs that start together need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
