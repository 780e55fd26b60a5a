* pecsamp closed loop with the bbpd on transistors: behavioural DCO and dividers, loop logic in Icarus through d_cosim

.include header.spice
.include $ROOT/spice/bbpd.sp
.include stdcells.spice

* CORNER PARAMETERS
.param F0=2.4e9
.param KFINE=206e3
.param KDITH=206e3
.param CODE0=65
.param BALANCE=47p
.param LEAD=30p
.param STEP_CYCLE=80
.param STEP=20p
.param CYCLES=400

.param VDD=1.8
.param TREF=10n
.param TEDGE=50p
.param TSTART=1n
.param RREF=50
* ref pin delay behind the source, measured in a first run
.param TBUF=94p
.param TRESET=25n
.param TGRID={TSTART + TEDGE / 2 + TBUF - 25p}
.csparam tstop={CYCLES * TREF}

* SUPPLIES
* vdd feeds the detector, vddd the standard cells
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

* DCO AND DIVIDERS
* fb starts LEAD ahead of the detector's balance point, BALANCE after the ref pin.
xdco code run fbs fbbs phase dco_behavioural f0={F0} kfine={KFINE} code0={CODE0}
+ lead={LEAD - BALANCE - TBUF - TSTART - TEDGE / 2} vdd={VDD}
* stands in for the tspc_div2 output drivers
rfb fbs fb 200
rfbb fbbs fbb 200
cw_fb fb 0 4f
cw_fbb fbb 0 3f
xload_fb fb 0 0 vddd vddd fb_in sky130_fd_sc_hd__buf_1

.include dco_behavioural.inc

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
