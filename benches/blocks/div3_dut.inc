* DEVICES UNDER TEST
.include spice/injbuf.sp
.include spice/div3.sp

.param vr=1.2 amp=0.4 fin=2.4g

* SUPPLIES
* The regulator is replaced by a DC source behind 5 ohm and its 100 pF output capacitor.
vsup vregs 0 {vr}
rsup vregs vreg 5
creg vreg 0 100p
vamp_inj vreg vreg_inj 0                                      $ ammeters for each block's vreg current
vamp_div vreg vreg_div 0
vdd vdd 0 {vdd}

* TANK
* Opposite-phase sines of 0.4 V peak behind 140 ohm, about half the tank's parallel resistance.
vtp tps 0 sin(1.8 {amp} {fin} 0 0 0) ac 1
vtn tns 0 sin(1.8 {-amp} {fin} 0 0 0)
rtp tps tp 140
rtn tns tn 140

xinj vreg_inj 0 tp tn inj injbuf
cw_inj inj 0 2f
xdiv vreg_div vdd 0 inj d3 div3

* LOAD
cload_div4 d3 0 10f                                          $ tspc_div4 clock input, 9.7 to 10.2 fF on its own bench
cw_d3 d3 0 3f
