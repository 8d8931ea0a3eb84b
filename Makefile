# Binharv build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=build/netlist/%.spice)

CONFIG = signoff/binharv.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all netlist sim tt test signoff check clean

all: netlist

netlist: $(NETLISTS)

# XSCHEM NETLISTS
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# ONE BENCH AT ONE CORNER
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# WHOLE CIRCUIT AT THE TYPICAL CORNER
tt: netlist
	signoff sim $(CONFIG) function --corner tt --samples 0

test:
	tclsh tests/all.tcl

signoff: netlist
	signoff run $(CONFIG)

# WHAT CI RUNS
check: test signoff

clean:
	rm -rf build
