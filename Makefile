SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist sim test clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top .subckt, so it is restored for plain includes
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.spice > $@

clean:
	rm -rf build

-include mk/*.mk
