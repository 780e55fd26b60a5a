LOOP_BUILD  ?= build/loop
LOOP_PRESET ?= 64
SWAP_PRESET ?= 65
LOOP_CORNER ?= tt
LOOP_CELLS  := bias ldo dco_core dco_coarse dco_fine outbuf injbuf div3 tspc_div4 tspc_div2 bbpd
LOGIC_TOP   := rtl/tb/pecsamp_ctrl_loop_cosim.sv

.PHONY: loop-behavioural loop-dco-open loop-swaps loop-swap-detector loop-swap-dividers loop-swap-ring \
        loop-dither-sign loop-agreement-alterations bbpd-bench

# BEHAVIOURAL LOOP
# Each deck runs in its own folder and reads the compiled logic from there.
loop-behavioural: $(RTL_SOURCES) $(LOGIC_TOP) benches/loop/behavioural.sp
	mkdir -p $(LOOP_BUILD)/behavioural
	$(IVERILOG) -g2012 -o $(LOOP_BUILD)/behavioural/pecsamp_ctrl_loop.vvp -s pecsamp_ctrl_loop_cosim \
	  -P pecsamp_ctrl_loop_cosim.PRESET=$(LOOP_PRESET) $(RTL_SOURCES) $(LOGIC_TOP)
	cd $(LOOP_BUILD)/behavioural && $(NGSPICE) -b $(CURDIR)/benches/loop/behavioural.sp > behavioural.log 2>&1
	tail -n 5 $(LOOP_BUILD)/behavioural/behavioural.log

loop-dco-open: benches/loop/dco_open.sp benches/loop/dco_behavioural.inc
	mkdir -p $(LOOP_BUILD)/dco_open
	cd $(LOOP_BUILD)/dco_open && $(NGSPICE) -b $(CURDIR)/benches/loop/dco_open.sp > dco_open.log 2>&1
	grep -a 'period\|error_fs' $(LOOP_BUILD)/dco_open/dco_open.log

# SWAPS
# The blocks brought onto transistors one group at a time, at tt. The decks
# read the project root from ROOT and the model header from their folder.
loop-swaps: loop-swap-detector loop-swap-dividers loop-swap-ring

define swap_run
	mkdir -p $(LOOP_BUILD)/swap_$(1)
	scripts/dev_header.sh tt > $(LOOP_BUILD)/swap_$(1)/header.spice
	$(IVERILOG) -g2012 -o $(LOOP_BUILD)/swap_$(1)/pecsamp_ctrl_loop.vvp -s pecsamp_ctrl_loop_cosim \
	  -P pecsamp_ctrl_loop_cosim.PRESET=$(SWAP_PRESET) $(RTL_SOURCES) $(LOGIC_TOP)
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import spice; \
	  spice.stdcell_library(['buf_1', 'buf_2', 'inv_1'], '$(LOOP_BUILD)/swap_$(1)')"
	cd $(LOOP_BUILD)/swap_$(1) && ROOT=$(CURDIR) $(NGSPICE) -b $(CURDIR)/benches/loop/swap_$(1).sp > swap.log 2>&1
	tail -n 5 $(LOOP_BUILD)/swap_$(1)/swap.log
endef

loop-swap-detector: benches/loop/swap_detector.sp benches/loop/swap_common.inc $(RTL_SOURCES) $(LOGIC_TOP)
	$(call swap_run,detector)

loop-swap-dividers: benches/loop/swap_dividers.sp benches/loop/swap_common.inc $(RTL_SOURCES) $(LOGIC_TOP)
	$(call swap_run,dividers)

loop-swap-ring: benches/loop/swap_ring.sp benches/loop/swap_common.inc $(RTL_SOURCES) $(LOGIC_TOP)
	$(call swap_run,ring)

# DITHER SIGN
# The loop bench's block runs and settling run at one corner, with the dither
# units' measured step inverted. The loop must lose lock, so the target fails
# if the settling run calls it locked.
loop-dither-sign: $(RTL_SOURCES) $(LOGIC_TOP) benches/loop.py
	mkdir -p $(LOOP_BUILD)/dither_sign_$(LOOP_CORNER)
	scripts/dev_header.sh $(LOOP_CORNER) > $(LOOP_BUILD)/dither_sign_$(LOOP_CORNER)/header.spice
	cat $(addprefix spice/,$(addsuffix .sp,$(LOOP_CELLS))) > $(LOOP_BUILD)/dither_sign_$(LOOP_CORNER)/cells.spice
	cd $(LOOP_BUILD)/dither_sign_$(LOOP_CORNER) && SIGNOFF_CORNER=$(LOOP_CORNER) \
	  SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' header.spice) SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' header.spice) \
	  SIGNOFF_HEADER=$$PWD/header.spice SIGNOFF_NETLIST=$$PWD/cells.spice SIGNOFF_DIR=$$PWD \
	  $(PYTHON) $(CURDIR)/benches/loop.py --dither-sign -1 | tee dither_sign.log
	grep -q '^settling_locked = 0$$' $(LOOP_BUILD)/dither_sign_$(LOOP_CORNER)/dither_sign.log

# AGREEMENT ALTERATIONS
# The fitted model against a recorded tt in-lock run as it stands, with its
# fine and dither steps 1.25 times as large, with both reversed, and with one
# more cycle between detector and logic. The target fails unless the first
# reads within the agreement row's 20% and every other over it.
AGREEMENT_CASES := tests/cases/agreement_tt_record.txt tests/cases/agreement_tt_params.txt

loop-agreement-alterations: benches/agreement.py model/tb_model_agreement.sv $(AGREEMENT_CASES)
	mkdir -p $(LOOP_BUILD)/agreement_alterations
	$(PYTHON) benches/agreement.py $(AGREEMENT_CASES) $(LOOP_BUILD)/agreement_alterations \
	  > $(LOOP_BUILD)/agreement_alterations/figures.txt 2>&1; status=$$?; \
	  cat $(LOOP_BUILD)/agreement_alterations/figures.txt; exit $$status

# DETECTOR BLOCK BENCH
# The corner's header comes from the same layout as signoff's.
bbpd-bench: benches/blocks/bbpd_tb.sp spice/bbpd.sp
	mkdir -p $(LOOP_BUILD)/bbpd_$(LOOP_CORNER)
	scripts/dev_header.sh $(LOOP_CORNER) > $(LOOP_BUILD)/bbpd_$(LOOP_CORNER)/header.spice
	cd $(LOOP_BUILD)/bbpd_$(LOOP_CORNER) && ROOT=$(CURDIR) $(NGSPICE) -b $(CURDIR)/benches/blocks/bbpd_tb.sp > bbpd.log 2>&1
	grep -a '^offset\|^failures\|^FAIL\|^"\|^skew\|^ *-\?[0-9]' $(LOOP_BUILD)/bbpd_$(LOOP_CORNER)/bbpd.log
	grep -q 'failures: 0' $(LOOP_BUILD)/bbpd_$(LOOP_CORNER)/bbpd.log
