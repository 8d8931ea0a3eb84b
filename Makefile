# Binharv build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETGENSETUP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
PYTHON_EXE ?= python3
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=build/netlist/%.spice)
DRAWN = $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS = $(DRAWN:%=build/layout/%.gds)

CONFIG = signoff/binharv.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt

.PHONY: all netlist layout sim tt test signoff check crossings powerup-drawn pictures clean lvs-rect

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS) build/layout/bh_rect.spice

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
check: test signoff lvs-rect

# RECTIFIER EXTRACTION
# Magic extracts a flat copy of the drawn cell with its coupling capacitance. Magic's IHP extraction has
# no isolbox device, so layout/wells.py adds D1 to D4 from the drawn nBuLay, with the nets of their taps.
RECT_EXTRACT = build/extract/bh_rect
build/layout/bh_rect.spice: build/layout/bh_rect.gds build/netlist/bh_rect.spice layout/flatten.py layout/wells.py
	@mkdir -p $(RECT_EXTRACT)
	$(PYTHON_EXE) layout/flatten.py build/layout/bh_rect.gds $(RECT_EXTRACT)/flat.gds
	printf '%s\n' 'crashbackups stop' 'drc off' 'gds read flat.gds' 'load flat' 'select top cell' \
		'extract do local' 'extract no resistance' 'extract all' 'ext2spice lvs' 'ext2spice hierarchy off' \
		'ext2spice subcircuit top on' 'ext2spice cthresh 0' 'ext2spice -o flat.spice' 'quit -noprompt' \
		> $(RECT_EXTRACT)/extract.tcl
	cd $(RECT_EXTRACT) && magic -dnull -noconsole -rcfile $(MAGICRC) extract.tcl > extract.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/wells.py $(RECT_EXTRACT)/flat.gds build/netlist/bh_rect.spice > $(RECT_EXTRACT)/wells.spice
	(echo '* bh_rect, extracted by Magic, with its wells'; \
		sed -e '/^\*/d' -e '/^\.ends/d' -e 's/^\.subckt flat /.subckt bh_rect /' -e 's/ \$$ \*\*FLOATING//' \
			$(RECT_EXTRACT)/flat.spice; \
		cat $(RECT_EXTRACT)/wells.spice; echo '.ends') > $@

# RECTIFIER LVS WITHOUT ITS WELL DIODES
# The schematic side leaves out the isolbox instances and the wire loads, and the layout side its
# capacitance. The wells' bulk nets are still compared through M3, M4, M7 and M8, and any other
# difference fails.
RECT_LVS = build/lvs/bh_rect
lvs-rect: build/layout/bh_rect.spice
	@mkdir -p $(RECT_LVS)
	grep -v '^C' $(RECT_EXTRACT)/flat.spice > $(RECT_LVS)/layout.spice
	grep -v -i ' isolbox \| cparasitic ' build/netlist/bh_rect.spice > $(RECT_LVS)/schematic.spice
	cd $(RECT_LVS) && netgen -batch lvs "layout.spice flat" "schematic.spice bh_rect" $(NETGENSETUP) lvs.out > netgen.log 2>&1
	@if grep -q 'Final result: Circuits match uniquely' $(RECT_LVS)/lvs.out && ! grep -q -i 'property errors' $(RECT_LVS)/lvs.out; \
		then echo "lvs-rect: match without D1 to D4 and C1 to C3"; \
		else echo "lvs-rect: MISMATCH, see $(RECT_LVS)/lvs.out"; exit 1; fi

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

# POWER-UP WITH THE DRAWN RECTIFIER AT EVERY CORNER, OUTSIDE CI
# Three ngspice runs at once, over an hour at slow_cold; writes doc/powerup_drawn.rst.
powerup-drawn: netlist layout
	tclsh benches/powerup_drawn_corners.tcl
