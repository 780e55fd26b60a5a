RTL_SOURCES  := $(wildcard rtl/*.sv)
MODEL_SOURCES = $(filter-out model/tb_%,$(wildcard model/*.sv))
LOGIC_CASES  := nominal no_lock stopped ratio6 ratio2 edge63 walk outside frequency_step gear_step band_edge temperature \
                restart_trim restart_band stop_start hold
LOGIC_BUILD  ?= build/logic
IVERILOG     ?= iverilog
VVP          ?= vvp
NGSPICE      ?= ngspice

.PHONY: logic-test logic-reset logic-bench logic-gear-sweep logic-timing

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_BUILD)/tb_%.vvp: rtl/tb/tb_%.sv $(RTL_SOURCES) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -o $@ $(RTL_SOURCES) $<

# Icarus prints a failed assertion as an ERROR line and carries on, so any
# ERROR or FATAL line fails the run, as do a non-zero exit (vvp -N turns
# $stop into status 1) and a last line other than "N passed, 0 failed".
define run_testbench
	$(VVP) -N $< $(2) > $(LOGIC_BUILD)/$(1).log; status=$$?; \
	grep -v '^ *Time:' $(LOGIC_BUILD)/$(1).log | tail -n $(3); \
	if grep -q '^ERROR\|^FATAL\|^Error\|^Fatal' $(LOGIC_BUILD)/$(1).log; then echo "$(1): assertion failed"; exit 1; fi; \
	test $$status -eq 0 || { echo "$(1): vvp exit status $$status"; exit 1; }; \
	tail -n 1 $(LOGIC_BUILD)/$(1).log | grep -q ' 0 failed$$' || { echo "$(1): no clean summary line"; exit 1; }
endef

logic-test: $(LOGIC_BUILD)/tb_logic.vvp
	@$(call run_testbench,tb_logic,,20)

logic-reset: $(LOGIC_BUILD)/tb_reset.vvp
	@$(call run_testbench,tb_reset,,20)

# The bench around the model runs each case in its own simulation. A miss
# is listed and counted in failures, and so is a case that does not reach
# its summary line. The target fails when failures is not 0. signoff gives
# LOGIC_EXIT=broken, because it reads failures as a figure and a command that
# exits non-zero gives none, so there only a case that did not finish fails
# the command.
LOGIC_EXIT ?= failures
$(LOGIC_BUILD)/tb_logic_model.vvp: rtl/tb/tb_logic_model.sv $(RTL_SOURCES) $(MODEL_SOURCES) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -o $@ $(RTL_SOURCES) $(MODEL_SOURCES) $<

logic-bench: $(LOGIC_BUILD)/tb_logic_model.vvp
	@missed=0; broken=0; \
	for name in $(LOGIC_CASES); do \
	  log=$(LOGIC_BUILD)/logic_$$name.log; \
	  $(VVP) -N $< +case=$$name > $$log 2>&1; status=$$?; \
	  grep '^MISS\|^note\|^ERROR\|^FATAL' $$log; \
	  summary=$$(grep "^case $$name: " $$log); \
	  if [ $$status -ne 0 ] || [ -z "$$summary" ]; then \
	    echo "case $$name: did not finish (vvp status $$status)"; broken=$$((broken + 1)); \
	  else \
	    echo "$$summary"; \
	    missed=$$((missed + $$(echo "$$summary" | sed 's/.* checks, \([0-9]*\) missed.*/\1/'))); \
	    errors=$$(grep -c '^ERROR' $$log); missed=$$((missed + errors)); \
	  fi; \
	done; \
	echo "failures = $$((missed + broken))"; \
	grep -h '^trim_fail_reported = ' $(LOGIC_BUILD)/logic_no_lock.log || echo "trim_fail_reported = 0"; \
	if [ "$(LOGIC_EXIT)" = broken ]; then test $$broken -eq 0; else test $$((missed + broken)) -eq 0; fi

# Gear handover over lock codes, start phases and reference steps, outside CI
logic-gear-sweep: $(LOGIC_BUILD)/tb_gear_sweep.vvp
	$(VVP) -N $< | tee $(LOGIC_BUILD)/gear_sweep.log

# The stock flow's synthesis and static timing at ss and ff, before placement
logic-timing:
	scripts/logic_timing.sh pecsamp_ctrl $(LOGIC_BUILD)/timing
