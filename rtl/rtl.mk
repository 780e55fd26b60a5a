RTL_SOURCES  := $(wildcard rtl/*.sv)
LOGIC_BUILD  ?= build/logic
IVERILOG     ?= iverilog
VVP          ?= vvp
NGSPICE      ?= ngspice
LOOP_PRESET  ?= 64
LOOP_RUN     ?= $(LOGIC_BUILD)/loop_tt

.PHONY: logic-test logic-reset loop-behavioural loop-dco-open

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_BUILD)/tb_%.vvp: rtl/tb/tb_%.sv $(RTL_SOURCES) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -o $@ $(RTL_SOURCES) $<

# vvp -N turns the testbench's $stop on a failure into exit status 1
logic-test: $(LOGIC_BUILD)/tb_logic.vvp
	$(VVP) -N $< | tee $(LOGIC_BUILD)/tb_logic.log | grep -v '^ERROR\|^ *Time:' | tail -n 20
	@tail -n 1 $(LOGIC_BUILD)/tb_logic.log | grep -q ' 0 failed$$'

logic-reset: $(LOGIC_BUILD)/tb_reset.vvp
	$(VVP) -N $< | tee $(LOGIC_BUILD)/tb_reset.log
	@tail -n 1 $(LOGIC_BUILD)/tb_reset.log | grep -q ' 0 failed$$'

# The deck reads the compiled loop logic and writes its waveforms in its own folder.
loop-behavioural: $(RTL_SOURCES) rtl/tb/pecsamp_ctrl_loop_cosim.sv benches/loop/behavioural.sp
	mkdir -p $(LOOP_RUN)
	$(IVERILOG) -g2012 -o $(LOOP_RUN)/pecsamp_ctrl_loop.vvp -P pecsamp_ctrl_loop_cosim.PRESET=$(LOOP_PRESET) \
	  $(RTL_SOURCES) rtl/tb/pecsamp_ctrl_loop_cosim.sv
	cd $(LOOP_RUN) && $(NGSPICE) -b $(CURDIR)/benches/loop/behavioural.sp > behavioural.log 2> behavioural.err
	tail -n 5 $(LOOP_RUN)/behavioural.log

loop-dco-open: benches/loop/dco_open.sp benches/loop/dco_behavioural.inc
	mkdir -p $(LOGIC_BUILD)/dco_open
	cd $(LOGIC_BUILD)/dco_open && $(NGSPICE) -b $(CURDIR)/benches/loop/dco_open.sp > dco_open.log 2> dco_open.err
	grep -a 'period\|error_fs' $(LOGIC_BUILD)/dco_open/dco_open.log
