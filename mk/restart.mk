# Trim search restarted by trim_start while the domain is awake, on the drawn core

RESTART_CORNERS ?= tt ss_n40C_1v62 ff_85C_1v98
RESTART_FIGURES := restart_ok,code_first,code_second,trials_second,wait_cycles,t_wake_first_ns,t_flag_second_ns,t_wake_second_ns,bounce_second_mv,bounce_restart_mv,sum_first,sum_second,latch_early_sets
RESTART_BUILD := $(BUILD)/restart
RESTART_CONFIG := signoff/censlew.toml
.PHONY: restart-run

# signoff sim also judges the trim rows, whose figures a restart run does not
# print, so its exit code is ignored. The run fails on a missing figure (which
# a crash leaves) or a restart_ok other than 1.
restart-run: deps netlists logic layout
	signoff extract signoff/modulator.toml modulator
	@mkdir -p $(RESTART_BUILD)
	@printf '%s\n' $(RESTART_CORNERS) | xargs -P 3 -I{} sh -c 'rm -rf $(RESTART_BUILD)/{}; \
	  signoff sim $(RESTART_CONFIG) trim --corner {} --at restart=1 --samples 0 --out $(RESTART_BUILD)/{} \
	  > $(RESTART_BUILD)/{}.log 2>&1; echo "signoff sim at {} exited $$?"'
	@$(PYTHON) tools/collect_figures.py --out $(RESTART_BUILD)/restart.csv --names $(RESTART_FIGURES) \
	  $(foreach corner,$(RESTART_CORNERS),$(corner)=$(RESTART_BUILD)/$(corner)/spec/trim/$(corner)_restart_1.0/command.log)
	@awk -F, 'NR == 1 { for (i = 1; i <= NF; i++) column[$$i] = i; next } \
	  $$column["restart_ok"] != 1 { print $$1 ": restart_ok " $$column["restart_ok"]; failed = 1 } \
	  END { exit failed }' $(RESTART_BUILD)/restart.csv

.PHONY: test-restart-figures
test: test-restart-figures

test-restart-figures: deps
	$(PYTHON) -m pytest -q tests/test_restart_figures.py
