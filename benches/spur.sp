pecsamp spur: fine unit 64 toggling every reference cycle
* benches/spur.py links the corner's header, the blocks and the standard cells into the run folder
.include spur_header.inc
.include spur_blocks.inc
.include spur_top.inc
.include spur_coil.inc
.include stdcells.spice

* CODES
* set by benches/spur.py from its trim and band searches
.param B0=0 B1=0 B2=0 B3=0 B4=1
.param T0=0 T1=0 T2=0 T3=0 T4=1 T5=0
.param SUPPLY=1.8 VREG0=1.2

* SUPPLIES
* vdd feeds the IP and the coil's centre tap, vddd the standard cells
vdd vdd 0 {SUPPLY}
vddd vddd 0 {SUPPLY}
ven en 0 {SUPPLY}

* REFERENCE
vrefs refs 0 pulse(0 {SUPPLY} 0.975n 50p 50p 4.95n 10n)
rref refs refr 50
xrefdrv refr 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2

* TOGGLING UNIT
* The bank flop changes 0.3 ns after the falling reference edge, so the line moves there.
vtogs togs 0 pulse({SUPPLY} 0 6.275n 50p 50p 9.95n 20n)
xtogdrv togs 0 0 vddd vddd fine64 sky130_fd_sc_hd__inv_1

* STATIC LINES
* units 0 to 63 and dith0 high, units 65 to 127 and dith1 low
vfhi fhi 0 {SUPPLY}
vflo flo 0 0
vband0 band0 0 {SUPPLY*B0}
vband1 band1 0 {SUPPLY*B1}
vband2 band2 0 {SUPPLY*B2}
vband3 band3 0 {SUPPLY*B3}
vband4 band4 0 {SUPPLY*B4}
vtrim0 trim0 0 {SUPPLY*T0}
vtrim1 trim1 0 {SUPPLY*T1}
vtrim2 trim2 0 {SUPPLY*T2}
vtrim3 trim3 0 {SUPPLY*T3}
vtrim4 trim4 0 {SUPPLY*T4}
vtrim5 trim5 0 {SUPPLY*T5}

* IP
xip vdd 0 en ref coilp coiln clk_out
+ band0 band1 band2 band3 band4
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fine64 flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ fhi flo
+ trim0 trim1 trim2 trim3 trim4 trim5
+ bbpd_out ph0 ph1 fb 0
+ pecsamp_analog

* COIL AND LOADS
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f
xload_fb fb 0 0 vddd vddd fb_in sky130_fd_sc_hd__buf_1
xload_ph0 ph0 0 0 vddd vddd ph0_in sky130_fd_sc_hd__buf_1
xload_ph1 ph1 0 0 vddd vddd ph1_in sky130_fd_sc_hd__buf_1
xload_pd bbpd_out 0 0 vddd vddd pd_in sky130_fd_sc_hd__buf_1

* start-up kick, ring supply as it runs
.ic v(coilp)={SUPPLY+0.0005} v(coiln)={SUPPLY-0.0005} v(xip.vreg)={VREG0}

.control
set num_threads=1
set wr_singlescale
option method=trap klu
save v(clk_out) v(coilp) v(coiln) v(fine64) v(xip.d3) v(xip.xdiv3.n1) v(fb) v(ref) v(xip.vreg)
tran 8.33p 155n 0 8.33p
let tank = v(coilp) - v(coiln)
wrdata spur.txt v(clk_out) tank v(fine64) v(xip.d3) v(xip.xdiv3.n1) v(fb) v(ref) v(xip.vreg)
rusage cputime
echo deck done
.endc
.end
