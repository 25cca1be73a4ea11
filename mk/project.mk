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

# Abort every 0.5 ns through phase 1 and the start of phase 2, then every 2 ns
# to the end of the wake-up, and print the worst bounce at each corner
ABORT_TIMES := 0.5,1,1.5,2,2.5,3,3.5,4,4.5,5,5.5,6,6.5,7,7.5,8,10,12,14,16,18,20,22,24,26,28,30,32

review-abort: netlists
	$(REVIEW) benches/review/abort.sp --corners $(CORNERS) --param tabort=$(ABORT_TIMES) --jobs 3
	@awk -F, 'NR == 1 { for (i = 1; i <= NF; i++) column[$$i] = i; next } \
	  { bounce = $$column["bounce_abort_mv"]; if (!($$1 in worst) || bounce > worst[$$1]) { worst[$$1] = bounce; at[$$1] = $$2 } } \
	  END { for (corner in worst) printf "%s: worst abort bounce %.1f mV at tabort %s ns\n", corner, worst[corner], at[corner] }' \
	  $(BUILD)/review/abort.csv

review-phase1-stop: netlists
	$(REVIEW) benches/flag.sp --corners $(CORNERS) $(CROSSINGS) --jobs 3
	$(REVIEW) benches/review/switch_threshold.sp --corners $(CORNERS) $(CROSSINGS) --jobs 3

review-code-sweep: netlists
	$(REVIEW) benches/review/code_sweep.sp --corners $(CORNERS) --param b3=0,1 --param b2=0,1 --param b1=0,1 --param b0=0,1 --jobs 4

review-power-up: netlists
	$(REVIEW) benches/review/power_up.sp --corners tt ss_n40C_1v62 --param tramp=1,100 --jobs 4

# Trim search at the crossing with the domain capacitor high
review-crossing-trim: netlists logic
	SIGNOFF_CORNER=ff_85C_1v98_caphigh SIGNOFF_VDD=1.98 \
	  SIGNOFF_DIR=$(abspath $(BUILD)/review/trim_ff_caphigh) $(PYTHON) benches/trim.py
