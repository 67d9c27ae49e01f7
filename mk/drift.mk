.PHONY: drift

# one trim at tt, then the bench inputs at 1.62 V, 1.98 V, -40 C and 85 C; not part of CI
drift: deps netlist
	$(PYTHON) -m alkvern.converter --drift
