# Trim logic: d_cosim model, Icarus testbenches and the co-simulation demo

LOGIC_BUILD := $(BUILD)/logic
LOGIC_RTL := rtl/trim_sar.sv
LOGIC_TESTS := trim_sar_tb trim_sar_reset_tb

# The compiled model must come from the Icarus build that provides libvvp.so
# beside ivlng.so (Icarus 13 in /usr/local/bin). The older tools in /usr/bin
# write files that libvvp cannot load, so PATH must find /usr/local/bin first.
IVERILOG ?= iverilog
YOSYS ?= yosys

.PHONY: logic test-logic lint-logic cosim-demo

all: logic
test: test-logic

logic: $(LOGIC_BUILD)/trim_sar.vvp $(LOGIC_BUILD)/logic_model_tb.vvp

$(LOGIC_BUILD)/trim_sar.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Search around the real-number model, at the typical parameters
LOGIC_MODEL_PARAMS := censlew_params_tt.svh

$(LOGIC_BUILD)/logic_model_tb.vvp: benches/logic_model_tb.sv $(LOGIC_RTL) model/censlew_model.sv model/$(LOGIC_MODEL_PARAMS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -DCENSLEW_PARAMS='"$(LOGIC_MODEL_PARAMS)"' -I model -s logic_model_tb -o $@ \
	  $(LOGIC_RTL) model/censlew_model.sv $<

$(LOGIC_BUILD)/%.vvp: tests/logic/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(LOGIC_RTL) $<

# Yosys must read the RTL through slang and infer no latch
LOGIC_LINT := synth -top trim_sar; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH*; select -assert-min 1 t:$$_DFF*

lint-logic: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/lint.log -p 'read_slang $<; $(LOGIC_LINT)'

# The testbenches run through signoff sim as a command bench of
# tests/benches.toml (tests/logic/run_tb.sh), which fails unless every one
# exits cleanly and prints its count line with no failure.
test-logic: lint-logic $(LOGIC_TESTS:%=$(LOGIC_BUILD)/%.vvp)
	@rm -rf $(LOGIC_BUILD)/tests
	@rc=0; LOGIC_TESTS="$(LOGIC_TESTS)" signoff sim tests/benches.toml logic_tests --corner tt --samples 0 \
	  --out $(LOGIC_BUILD)/tests > $(LOGIC_BUILD)/tests.log 2>&1 || rc=1; \
	logs=$$(ls $(LOGIC_BUILD)/tests/spec/logic_tests/*/command.log 2>/dev/null); \
	[ -n "$$logs" ] && cat $$logs; \
	if [ $$rc -ne 0 ] || ! grep -q '^failed_benches = 0$$' $$logs 2>/dev/null; then \
	  tail -n 5 $(LOGIC_BUILD)/tests.log; echo "test-logic: FAILED (see $(LOGIC_BUILD)/tests.log)"; exit 1; \
	fi

# The co-simulation demo runs through signoff sim as a command bench of
# tests/benches.toml; tests/logic/cosim_demo.py writes the deck's paths and
# links the compiled logic into the run folder, because ngspice lowercases the
# string parameter that carries its path to d_cosim. The target fails unless
# the bench prints function_ok = 1. COSIM_OUT is the run folder.
COSIM_OUT ?= $(LOGIC_BUILD)/cosim
cosim-demo: $(LOGIC_BUILD)/trim_sar.vvp tests/logic/cosim_demo.sp tests/logic/cosim_demo.py spice/trim_cosim.spice deps
	@rm -rf $(COSIM_OUT); mkdir -p $(COSIM_OUT)
	@rc=0; signoff sim tests/benches.toml cosim_demo --corner tt --samples 0 \
	  --out $(COSIM_OUT) > $(COSIM_OUT).log 2>&1 || rc=1; \
	log=$(COSIM_OUT)/spec/cosim_demo/tt/command.log; \
	grep -E '^(trial|expected|search_done|wakes_ok|code|function_ok) ' $$log 2>/dev/null; \
	if [ $$rc -ne 0 ] || ! grep -q '^function_ok = 1$$' $$log 2>/dev/null; then \
	  tail -n 5 $(COSIM_OUT).log; echo "cosim-demo: FAILED (see $(COSIM_OUT).log)"; exit 1; \
	fi

# The co-simulation must also run from a folder whose name has capitals.
.PHONY: test-cosim-capitals
test: test-cosim-capitals

test-cosim-capitals:
	$(MAKE) --no-print-directory cosim-demo COSIM_OUT=$(abspath $(BUILD))/Capitals_Check/cosim
