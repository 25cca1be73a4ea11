# Trim logic through the stock OpenROAD flow, and the reader of its reports

.PHONY: flow test-flow

# About 80 s on two cores for the whole flow, synthesis to GDS and the
# final report.
flow:
	bash flow/run_flow.sh

test: test-flow

test-flow: deps
	$(PYTHON) -m pytest -q tests/test_flow_figures.py
