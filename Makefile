# posxtal build, tests and typical benches

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := posxtal_gain posxtal_rbias posxtal_reg posxtal_bank posxtal_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
BENCHES := regulator zc regulation centre osc powerup rbias_swing loop supply_pull startup model_match

.PHONY: all netlist model test rules typical crossings budget plots plots-startup records startup-record \
	trim-record supply-record temperature-record closed-loop-record clean

all: typical

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and runs that start together need the undo buffer in memory.
# Its top cell comes out with .subckt commented, so we restore it for decks run by hand.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.xschem $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.xschem > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

include layout/layout.mk

# the start-up envelope model
model: build/model/posxtal.osdi

build/model/posxtal.osdi: model/posxtal.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the kit rules that we measure ourselves on the drawn core
rules: build/layout/posxtal_core.gds
	$(PYTHON) -m posxtal.rules $<

# pytest and our rule script, then the whole sign-off of both configurations, then what stays open
test: netlist layout extract model
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	status=0; \
	signoff run signoff/posxtal_core.toml || status=1; \
	signoff run signoff/posxtal.toml || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the benches at the typical corner without mismatch, and their figures as one table
typical: netlist layout extract model
	@for bench in $(BENCHES); do signoff sim signoff/posxtal.toml $$bench --corner tt --samples 0 || exit 1; done
	@head -n 2 build/signoff/posxtal.sim.zc/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/posxtal.sim.$$bench/spec/table.md; done

# each block's shortest bench at the crossings of the ranges, outside CI, into doc/crossings.rst
crossings: netlist layout extract
	$(PYTHON) -m posxtal.crossings

# The records on the start-up model, outside CI, at every corner through signoff sim. Each target
# runs its own record and rewrites doc/records.rst from every record run so far.
RECORD_BUILD := netlist layout extract model

records: $(RECORD_BUILD)
	$(PYTHON) -m posxtal.records startup trim supply temperature closed_loop

startup-record: $(RECORD_BUILD)
	$(PYTHON) -m posxtal.records startup

trim-record: $(RECORD_BUILD)
	$(PYTHON) -m posxtal.records trim

supply-record: $(RECORD_BUILD)
	$(PYTHON) -m posxtal.records supply

temperature-record: $(RECORD_BUILD)
	$(PYTHON) -m posxtal.records temperature

closed-loop-record: $(RECORD_BUILD)
	$(PYTHON) -m posxtal.records closed_loop

# the frequency error budget from the last whole sign-off run of signoff/posxtal.toml
BUDGET_RUN ?= the last sign-off run of signoff/posxtal.toml (signoff run signoff/posxtal.toml)
budget:
	$(PYTHON) -m posxtal.budget build/signoff/posxtal/spec --run "$(BUDGET_RUN)"

# the datasheet's plots from a whole sign-off run, or from the spec folders given in PLOT_RUNS
PLOT_RUNS ?= build/signoff/posxtal/spec

plots: layout-image
	$(PYTHON) -m posxtal.plots $(PLOT_RUNS)
	$(MAKE) plots-startup

# Only the model's startup bench writes the envelopes, so this fails until its runs are in PLOT_RUNS.
plots-startup:
	$(PYTHON) -m posxtal.plots --startup $(PLOT_RUNS)

clean:
	rm -rf build
