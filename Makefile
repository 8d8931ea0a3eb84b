# Binharv build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=build/netlist/%.spice)
DRAWN = $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS = $(DRAWN:%=build/layout/%.gds)

CONFIG = signoff/binharv.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt

.PHONY: all netlist layout sim tt test signoff check crossings pictures clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# XSCHEM NETLISTS
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# MAGIC LAYOUTS
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)/$*
	cd $(@D)/$* && LAYOUT_OUT=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@
	$(PYTHON_EXE) layout/resistor_layers.py $@

# ONE BENCH AT ONE CORNER
sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# WHOLE CIRCUIT AT THE TYPICAL CORNER
tt: netlist layout
	signoff sim $(CONFIG) function --corner tt --samples 0

test:
	tclsh tests/all.tcl

# Every configuration is run, and the first that fails stops the target after the others have run.
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# WHAT CI RUNS
check: test signoff

clean:
	rm -rf build

# PICTURES OF THE DRAWN CELLS
# Generated for the documentation and committed with layout/picture.py.
pictures: layout
	@mkdir -p doc/layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/layout/$$cell.png; done

# CROSSINGS, ONCE, OUTSIDE CI
crossings: netlist layout
	tclsh benches/crossings.tcl
