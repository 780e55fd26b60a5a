* pecsamp closed loop with tspc_div4, tspc_div2 and bbpd on transistors: behavioural DCO and ring, loop logic in Icarus through d_cosim

.include header.spice
.include $ROOT/spice/bbpd.sp
.include $ROOT/spice/tspc_div4.sp
.include $ROOT/spice/tspc_div2.sp
.include stdcells.spice

* CORNER PARAMETERS
.param F0=2.4e9
.param KFINE=206e3
.param KDITH=206e3
.param CODE0=65
.param STEP_CYCLE=80
.param STEP=20p
.param CYCLES=400

.param VDD=1.8
.param TREF=10n
.param TEDGE=50p
* The dividers start in an arbitrary state, so the reference is placed
* against fb instead. TSTART puts fb about 30 ps ahead of the balance point and comes
* from a short run of this deck with the logic still in reset.
.param TSTART=5.3048n
.param RREF=50
* ref pin delay behind the source, measured in a first run
.param TBUF=94p
.param TRESET={TSTART + 24n}
.param TGRID={TSTART + TEDGE / 2 + TBUF - 25p}
.csparam tstop={CYCLES * TREF}

* SUPPLIES
* vdd feeds the dividers and the detector, vddd the standard cells
vdd vdd 0 {VDD}
vddd vddd 0 {VDD}

* REFERENCE
* Two pulse trains in series give the phase step, as in the behavioural deck.
vref1 refa 0 pulse(0 {VDD} {TSTART} {TEDGE} {TEDGE} {TREF / 2 - TEDGE} {TREF} {STEP_CYCLE})
vref2 refs refa pulse(0 {VDD} {TSTART + STEP_CYCLE * TREF + STEP} {TEDGE} {TEDGE} {TREF / 2 - TEDGE} {TREF})
rref refs refr {RREF}
xrefdrv refr 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2
xclkinv ref 0 0 vddd vddd refn sky130_fd_sc_hd__inv_1
cw_ref ref 0 3f

* RESET
vrstn rstna 0 pulse(0 {VDD} {TRESET} {TEDGE} {TEDGE} 1 2)
vrun run 0 pulse(0 1 {TRESET} {TEDGE} {TEDGE} 1 2)

* DETECTOR
xpd vdd 0 ref fb fbb out bbpd
cw_out out 0 2f
abridge [refn rstna out] [clk rstn bbpd] threshold
.model threshold adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p

.include swap_common.inc

* DCO AND RING
xdco code run d800 phase dco_divided f0={F0} kfine={KFINE} code0={CODE0} vdd={VDD}
xrestore d800 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
cw_d3 d3 0 3f

* DIVIDERS
xdiv4 vdd 0 d3 ph0 ph1 0 tspc_div4
xdiv2 vdd 0 ph0 fb fbb 0 tspc_div2
cw_ph0 ph0 0 4f
cw_fb fb 0 4f
cw_fbb fbb 0 3f
xload_fb fb 0 0 vddd vddd fb_in sky130_fd_sc_hd__buf_1
xload_ph0 ph0 0 0 vddd vddd ph0_in sky130_fd_sc_hd__buf_1
xload_ph1 ph1 0 0 vddd vddd ph1_in sky130_fd_sc_hd__buf_1

.include swap_dco.inc

.control
set num_threads=1
option numdgt=12
tran 20p $&tstop 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata loop_swap.txt v(ref) v(fb) v(gear) v(lock) v(code) v(decision)
rusage time elapsed tranpoints
echo deck done
.endc
.end
