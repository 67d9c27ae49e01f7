PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VERNIER_LEAVES := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/vernier_*.sch))

.PHONY: layout layout-png

layout: build/layout/vernier.gds build/netlist/vernier_drawn.spice

# magic keeps going after a Tcl error, so the GDS is the only sign of success
build/layout/vernier.gds: layout/vernier.tcl layout/route.tcl spice/vernier.spice $(VERNIER_LEAVES)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && VERNIER_ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/vernier.tcl < /dev/null > vernier.log 2>&1; \
		test -s vernier.gds || { grep -i error vernier.log; exit 1; }
	@grep '^vernier:' build/layout/vernier.log

# the drawn cell's schematic: the leaves lose their estimated wire loads (Cw*)
build/netlist/vernier_drawn.spice: spice/vernier.spice $(VERNIER_LEAVES)
	{ echo '* vernier as drawn, without estimated wire loads'; \
	  for leaf in $(VERNIER_LEAVES); do grep -v -i -e '^cw' -e '^\.end$$' $$leaf; done; \
	  cat spice/vernier.spice; } > $@

layout-png: build/layout/vernier.gds
	$(PYTHON_EXE) layout/plot.py build/layout/vernier.gds doc/vernier_layout.png
