# Set-up, the typical wake-up and the recorded design runs

PYTHON ?= python3
PIP_PACKAGES := pytest matplotlib numpy

.PHONY: deps wake
all: netlists logic

# Python packages for the measurements, their tests and the plots
deps:
	@$(PYTHON) -c "import pytest, matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install -q $(PIP_PACKAGES)
	@mkdir -p $(HOME)/.xschem

# One typical search and wake-up with its figures
wake: deps netlists logic
	SIGNOFF_DIR=$(abspath $(BUILD)/wake/tt) $(PYTHON) benches/trim.py

.PHONY: test-figures
test: test-figures

test-figures: deps
	$(PYTHON) -m pytest -q tests/test_trim_figures.py
