# Set-up, the typical wake-up and the recorded design runs

HOST_PYTHON ?= python3
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PIP_PACKAGES := pytest matplotlib numpy

.PHONY: deps wake
all: netlists logic

# Python packages for the measurements, their tests and the plots, in a
# virtual environment, because a distribution's Python refuses pip (PEP 668).
# Where its venv module lacks ensurepip, the distribution's python3-venv is
# installed first (the machines run as root).
deps: $(VENV)/ready
	@mkdir -p $(HOME)/.xschem

$(VENV)/ready:
	@rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV) || { rm -rf $(VENV); \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-venv && \
	  $(HOST_PYTHON) -m venv $(VENV); }
	$(PYTHON) -m pip install -q $(PIP_PACKAGES)
	@touch $@

# One typical search and wake-up with its figures
wake: deps netlists logic
	SIGNOFF_DIR=$(abspath $(BUILD)/wake/tt) $(PYTHON) benches/trim.py

.PHONY: test-figures
test: test-figures

test-figures: deps
	$(PYTHON) -m pytest -q tests/test_trim_figures.py

# Design-review runs, recorded in doc/design_review.rst
REVIEW := $(PYTHON) tools/run_review.py
CORNERS := tt ss_n40C_1v62 ff_85C_1v98
CROSSINGS := ss_85C_1v62 ss_n40C_1v62_rclow ff_85C_1v62 ff_n40C_1v98 ff_85C_1v98_rchigh ff_85C_1v98_caphigh
.PHONY: review review-p2-step review-abort review-phase1-stop review-code-sweep review-power-up review-crossing-trim

review: review-p2-step review-abort review-phase1-stop review-code-sweep review-power-up review-crossing-trim

review-p2-step: netlists
	$(REVIEW) benches/review/p2_step.sp --corners $(CORNERS) --jobs 3

review-abort: netlists
	$(REVIEW) benches/review/abort.sp --corners $(CORNERS) ff_85C_1v98_caphigh --param tabort=15,27 --jobs 4

review-phase1-stop: netlists
	$(REVIEW) benches/flag.sp --corners $(CORNERS) $(CROSSINGS) --jobs 4
	$(REVIEW) benches/review/switch_threshold.sp --corners $(CORNERS) $(CROSSINGS) --jobs 4

review-code-sweep: netlists
	$(REVIEW) benches/review/code_sweep.sp --corners $(CORNERS) --param b3=0,1 --param b2=0,1 --param b1=0,1 --param b0=0,1 --jobs 3

review-power-up: netlists
	$(REVIEW) benches/review/power_up.sp --corners tt ss_n40C_1v62 --param tramp=1,100 --jobs 4

# Trim search at the crossing with the domain capacitor high
review-crossing-trim: netlists logic
	SIGNOFF_CORNER=ff_85C_1v98_caphigh SIGNOFF_VDD=1.98 \
	  SIGNOFF_DIR=$(abspath $(BUILD)/review/trim_ff_caphigh) $(PYTHON) benches/trim.py
