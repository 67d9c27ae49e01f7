LOGIC_RTL := $(wildcard rtl/*.sv)

.PHONY: logic-test synth

logic-test:
	$(PYTHON) -m alkvern.logic
	$(PYTHON) -m pytest -q tests/test_logic.py

synth: build/synth/alkvern_ctrl.v

build/synth/alkvern_ctrl.v: $(LOGIC_RTL) alkvern/logic.py
	$(PYTHON) -m alkvern.logic synth build/synth
