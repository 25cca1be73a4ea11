# Trim logic: d_cosim model, Icarus testbenches and the co-simulation demo

LOGIC_BUILD := $(BUILD)/logic
LOGIC_RTL := rtl/trim_sar.sv
LOGIC_TESTS := trim_sar_tb trim_sar_reset_tb

# The compiled model must come from the Icarus build that provides libvvp.so
# beside ivlng.so (Icarus 13 in /usr/local/bin). The older tools in /usr/bin
# write files that libvvp cannot load, so PATH must find /usr/local/bin first.
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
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

# A bench passes only if vvp exits cleanly and prints its count line with no
# failure, so a bench that dies early fails too.
test-logic: lint-logic $(LOGIC_TESTS:%=$(LOGIC_BUILD)/%.vvp)
	@status=0; \
	for bench in $(LOGIC_TESTS); do \
	  log=$(LOGIC_BUILD)/$$bench.log; \
	  $(VVP) -n $(LOGIC_BUILD)/$$bench.vvp > $$log 2>&1; rc=$$?; \
	  cat $$log; \
	  if [ $$rc -ne 0 ] || ! grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $$log; then \
	    echo "$$bench: FAILED (exit $$rc)"; status=1; \
	  fi; \
	done; \
	exit $$status

# The deck finds cosim_paths.spice in the run directory, which carries the
# absolute paths of the PDK and the wrapper. The compiled model is a link in
# the run directory, because ngspice lowercases the string parameter that
# carries its path to d_cosim.
cosim-demo: $(LOGIC_BUILD)/trim_sar.vvp tests/logic/cosim_demo.sp spice/trim_cosim.spice
	@mkdir -p $(LOGIC_BUILD)/cosim
	@{ echo '* Paths for the trim_sar co-simulation'; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt'; \
	  echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	  echo '.include $(abspath spice/trim_cosim.spice)'; \
	  echo '.param trim_sar_vvp="trim_sar.vvp"'; \
	} > $(LOGIC_BUILD)/cosim/cosim_paths.spice
	@ln -sf $(abspath $(LOGIC_BUILD)/trim_sar.vvp) $(LOGIC_BUILD)/cosim/trim_sar.vvp
	@cd $(LOGIC_BUILD)/cosim && \
	  { time $(NGSPICE) -b $(abspath tests/logic/cosim_demo.sp) > cosim_demo.log 2>&1; } 2> cosim_time.log; \
	  rc=$$?; \
	  grep -E '^(trial|expected|search_done|wakes_ok|code|function_ok) ' cosim_demo.log; \
	  grep -E '^Total analysis time' cosim_demo.log; \
	  grep -E '^real' cosim_time.log; \
	  if grep -Eiq 'unable to open|mismatched|cannot open|^error|fatal' cosim_demo.log; then \
	    grep -Ei 'unable to open|mismatched|cannot open|^error|fatal' cosim_demo.log; rc=1; \
	  fi; \
	  if [ $$rc -ne 0 ] || ! grep -q '^function_ok = 1$$' cosim_demo.log; then \
	    echo "cosim-demo: FAILED (see $(LOGIC_BUILD)/cosim/cosim_demo.log)"; exit 1; \
	  fi

# The co-simulation must also run from a folder whose name has capitals.
.PHONY: test-cosim-capitals
test: test-cosim-capitals

test-cosim-capitals:
	$(MAKE) --no-print-directory cosim-demo BUILD=$(abspath $(BUILD))/Capitals_Check
