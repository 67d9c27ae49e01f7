# front-end blocks at the crossings of process, supply, temperature and passives
# outside CI: prints every figure, and fails if a bench fails or misses a row

CROSSINGS_DIR := build/crossings
FRONT_BENCHES := sampler comparator bias ramp_loop
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# name, corner and --at settings of each signoff crossing
FRONT_CROSSINGS := \
	ss_1v80_85c:ss_cold:vdd=1.8:temp=85 \
	ff_1v80_m40c:ff_hot:vdd=1.8:temp=-40 \
	ff_1v62_85c:ff_hot:vdd=1.62:temp=85

# typical transistors with high or low passives: sections hh and ll of the kit's own library
KIT_SECTIONS := hh ll

.PHONY: crossings-front

crossings-front: netlist
	@status=0; \
	for crossing in $(FRONT_CROSSINGS); do \
		IFS=: read -r name corner vdd temp <<< "$$crossing"; \
		echo "== $$name: corner $$corner, $$vdd, $$temp"; \
		signoff sim signoff/alkvern.toml $(FRONT_BENCHES) -j 1 --samples 0 --corner $$corner \
			--at $$vdd --at $$temp --out $(CROSSINGS_DIR)/$$name || status=1; \
	done; \
	for section in $(KIT_SECTIONS); do \
		folder=$(CROSSINGS_DIR)/tt_$$section; \
		rm -rf $$folder; mkdir -p $$folder; \
		printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n' > $$folder/.spiceinit; \
		for bench in $(filter-out ramp_loop,$(FRONT_BENCHES)); do \
			echo "== tt_$$section: $$bench with .lib sky130.lib.spice $$section, 1.8 V, 25 C"; \
			{ echo "* $$bench at kit section $$section"; \
			  echo ".lib $(KIT_LIB) $$section"; \
			  echo ".option seed=1"; echo ".temp 25"; echo ".param vdd=1.8"; \
			  for netlist in build/netlist/*.spice; do echo ".include \"$(CURDIR)/$$netlist\""; done; \
			  tail -n +2 benches/$$bench.sp; } > $$folder/$$bench.sp; \
			( cd $$folder && SPICE_USERINIT_DIR=$(CURDIR)/$$folder ngspice -b $$bench.sp > $$bench.log 2>&1 ) || status=1; \
			if grep -Eq '^\s*(Error|ERROR)|simulation\(s\) aborted|Timestep too small|meas.* failed' $$folder/$$bench.log; then \
				echo "$$bench failed at tt_$$section; see $$folder/$$bench.log"; status=1; \
			fi; \
			if grep -q 'Transient op started' $$folder/$$bench.log; then \
				echo "note: the operating point of $$bench fell back to a transient"; \
			fi; \
			grep -E '^[a-z_]+ = [-+0-9.eE]+$$' $$folder/$$bench.log || { echo "$$bench printed no figure"; status=1; }; \
		done; \
		echo "== tt_$$section: ramp_loop with .lib sky130.lib.spice $$section, 1.8 V, 25 C"; \
		SIGNOFF_PROCESS=$$section SIGNOFF_DIR=$(CURDIR)/$$folder/ramp_loop $(PYTHON) -m alkvern.loop || status=1; \
	done; \
	exit $$status
