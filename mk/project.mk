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

# One typical search and wake-up with its figures, on the drawn core, through
# signoff sim like every other run
wake: deps netlists logic layout
	signoff sim signoff/censlew.toml trim --corner tt --samples 0 --out $(BUILD)/wake

# Wiring of the drawn core, in total and on signal nets, by net
.PHONY: wiring
wiring: deps layout
	signoff extract signoff/censlew.toml modulator
	PYTHONPATH=tools $(PYTHON) -m censlew.wiring build/extracted/modulator.spice

.PHONY: test-figures
test: test-figures

test-figures: deps
	$(PYTHON) -m pytest -q tests/test_trim_figures.py tests/test_collect_figures.py tests/test_wiring.py tests/test_spread.py

# Design-review runs, recorded in doc/design_review.rst. CORE=extracted runs
# them on the drawn core in place of the modulator level of the schematic.
CORE ?= schematic
REVIEW := $(PYTHON) tools/run_review.py --core $(CORE)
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
	  $(BUILD)/review/$(CORE)/abort.csv

review-phase1-stop: netlists
	$(REVIEW) benches/flag.sp --corners $(CORNERS) $(CROSSINGS) --jobs 3
	$(REVIEW) benches/review/switch_threshold.sp --corners $(CORNERS) $(CROSSINGS) --jobs 3

review-code-sweep: netlists
	$(REVIEW) benches/review/code_sweep.sp --corners $(CORNERS) $(CROSSINGS) --param b3=0,1 --param b2=0,1 --param b1=0,1 --param b0=0,1 --jobs 3

review-power-up: netlists
	$(REVIEW) benches/review/power_up.sp --corners tt ss_n40C_1v62 --param tramp=1,100 --jobs 4

# Block benches and the trim search at every crossing
CROSSING_BENCHES := benches/cycle.sp benches/standby.sp
.PHONY: review-crossings
review: review-crossings

review-crossings: netlists
	@for deck in $(CROSSING_BENCHES); do \
	  $(REVIEW) $$deck --corners $(CORNERS) $(CROSSINGS) --jobs 3 || exit 1; \
	done

review-crossing-trim: netlists logic deps
	@mkdir -p $(BUILD)/review/$(CORE)/trim
	@printf '%s\n' $(CROSSINGS) | xargs -P 3 -I{} sh -c 'CENSLEW_CORE=$(CORE) SIGNOFF_CORNER={} \
	  SIGNOFF_DIR=$(abspath $(BUILD)/review/$(CORE)/trim/{}) $(PYTHON) benches/trim.py > $(BUILD)/review/$(CORE)/trim/{}.log 2>&1'; \
	$(PYTHON) tools/collect_figures.py --out $(BUILD)/review/$(CORE)/trim.csv \
	  --names function_ok,code,t_flag_ns,t_wake_ns,bounce_mv,bounce_trials_mv \
	  $(foreach crossing,$(CROSSINGS),$(crossing)=$(BUILD)/review/$(CORE)/trim/$(crossing).log)

# Mismatch: fixed-seed samples through signoff sim, BENCH:CORNER:SAMPLES
MISMATCH_RUNS := trim:tt:10 trim:ss_n40C_1v62:5 trim:ff_85C_1v98:5 \
  $(foreach bench,cycle flag,$(foreach corner,$(CORNERS),$(bench):$(corner):10))
MISMATCH_FIGURES_trim := function_ok,code,t_flag_ns,t_wake_ns,bounce_mv
MISMATCH_FIGURES_cycle := energy_pj,i_overlap_ua
MISMATCH_FIGURES_flag := t_flag_ns,sl_p1_off_mv
SIGNOFF_CONFIG ?= signoff/censlew.toml
SCHEMATIC_FLAG := $(if $(filter schematic,$(CORE)),--schematic)
.PHONY: mismatch

mismatch: netlists logic deps
	@status=0; for run in $(MISMATCH_RUNS); do \
	  IFS=: read -r bench corner samples <<< "$$run"; \
	  out=$(BUILD)/mismatch/$(CORE)/$$bench.$$corner; mkdir -p $(BUILD)/mismatch/$(CORE); \
	  echo "== $$bench at $$corner, $$samples samples"; \
	  signoff sim $(SIGNOFF_CONFIG) $$bench --corner $$corner --samples $$samples -j 6 --out $$out $(SCHEMATIC_FLAG) \
	    > $$out.log 2>&1 || status=1; \
	  log=run.log; [ $$bench = trim ] && log=command.log; \
	  logs=""; for n in $$(seq 1 $$samples); do \
	    logs="$$logs sample$$n=$$out/spec/$$bench/$${corner}_sample_$$n/$$log"; done; \
	  names=$(MISMATCH_FIGURES_trim); \
	  case $$bench in cycle) names=$(MISMATCH_FIGURES_cycle);; flag) names=$(MISMATCH_FIGURES_flag);; esac; \
	  $(PYTHON) tools/collect_figures.py --out $$out.csv --names $$names $$logs || status=1; \
	done; exit $$status
