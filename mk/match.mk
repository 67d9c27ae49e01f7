.PHONY: bias-match

# start-to-stop starve current ratio of the Vernier bias over 30 mismatch samples at tt; not part of CI
bias-match: deps netlist
	$(PYTHON) -m alkvern.bias_match --samples 30
