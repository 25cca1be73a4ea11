# gated load, bench parts and waveform measurements

.PHONY: test-measure

test: test-measure

test-measure: deps
	$(PYTHON) -m pytest -q tests/test_measure.py
