# gated load, bench parts and waveform measurements

.PHONY: test-measure load-check

test: test-measure

test-measure: deps
	$(PYTHON) -m pytest -q tests/test_measure.py

# The deck prints load_ok = 1 only when both adder sums read back right.
load-check:
	@mkdir -p $(BUILD)
	ngspice -b benches/load_check.sp > $(BUILD)/load_check.log 2>&1 || { tail -n 30 $(BUILD)/load_check.log; exit 1; }
	@grep -E '^(sum[12]|sum[12]_expected|unresolved_bits|cdomain_pf|vgnd_return_[a-z0-9_]+|load_ok) = ' $(BUILD)/load_check.log
	@grep -qx 'load_ok = 1' $(BUILD)/load_check.log || { echo "load-check failed, see $(BUILD)/load_check.log"; exit 1; }
