.subckt tspc_div4 vdd vss clk ph0 ph1 rst
* Static transmission-gate flops are used because the stacked nodes of TSPC
* latches float against the clock and data edges. They were kicked up to
* 0.27 V past vdd, more than the 1.8 V devices allow at ff. Every node here
* is driven at all times.

* CLOCK PHASES
* clki copies clk through a gate of about the inverter's delay, so that the
* two gates of each transmission gate switch together and their kicks cancel.
xcbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sized with xcip so that clkb and clki switch together
xcbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the pmos
xcip clki vss clk vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ sized against the clkb inverter
xcin clki vdd clk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so that clki falls no sooner than clkb rises
xcb clkb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF at ff, holds clkb's bump from the d3 edge and its lead on clki

* RESET
* rst forces each slave's output q high (ph0 = ph1 = 0) through its NAND,
* whatever clk does. After release the slave evaluates at once if clk is
* low, so the first ph0 edge comes at release or at the next clk fall.
xrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, rst is static
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* FIRST FLOP MASTER, transparent while clk is high
xm1tp master1 clkb ph1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ equal widths so that the gate kicks cancel
xm1tn master1 clki ph1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as xm1tp
xm1ip master1_b master1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ charges the slave node through its gate within the short low phase of clk at ss, 1.71 V, -40 C
xm1in master1_b master1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half xm1ip
xm1fp master1_k master1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xm1fn master1_k master1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xm1kn master1 clkb master1_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum
xm1kp master1 clki master1_k vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum

* FIRST FLOP SLAVE, transparent while clk is low
xs1tn slave1 clkb master1_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the master gate
xs1tp slave1 clki master1_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the master gate
xs1ip q1 slave1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives ph0's driver and master2
xs1rp q1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset pull-up, minimum
xs1in q1 slave1 slave1_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair matches the pmos
xs1rn slave1_a rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ on outside reset, so slave1_a never floats
xs1fp slave1_k q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xs1fn slave1_k q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xs1kp slave1 clkb slave1_k vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum
xs1kn slave1 clki slave1_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum

* SECOND FLOP MASTER
xm2tp master2 clkb q1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the first flop
xm2tn master2 clki q1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xm2ip master2_b master2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xm2in master2_b master2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xm2fp master2_k master2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2fn master2_k master2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2kn master2 clkb master2_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2kp master2 clki master2_k vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND FLOP SLAVE
xs2tn slave2 clkb master2_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the first flop
xs2tp slave2 clki master2_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xs2ip q2 slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2rp q2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2in q2 slave2 slave2_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2rn slave2_a rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2fp slave2_k q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2fn slave2_k q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2kp slave2 clkb slave2_k vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2kn slave2 clki slave2_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KICK LOADS
* Each internal node carries 4 fF of MIM (ff, 5 fF at tt), bottom plate on
* vss. With the junction and gate load alone the clock and data edges kicked
* these nodes up to 0.12 V past the rails at ff.
xcph0 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45     $ as xcph1, so the two outputs keep one delay
xcph1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45     $ ph1's dip below vss faces clki across xm1tn
xcm1 master1 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcm1b master1_b vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcm1k master1_k vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcs1 slave1 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcs1k slave1_k vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcm2 master2 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcm2b master2_b vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcm2k master2_k vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcs2 slave2 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcs2k slave2_k vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45

* OUTPUT DRIVERS
* ph1 is the inverted second state and closes the Johnson ring into master1.
xo0p ph0 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ tspc_div2 clock, at 2 um ph1 rose 64 mV past vdd
xo0n ph0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pmos
xo1p ph1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same as ph0 to match the two delays
xo1n ph1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pmos

* WIRING
cwclk clk vss 2f
cwclkb clkb vss 1f
cwclki clki vss 1f
cwq1 q1 vss 2f
cwq2 q2 vss 0.5f
cwph1 ph1 vss 1f
cwm1 master1 vss 0.3f
cwm2 master2 vss 0.3f
cwm1b master1_b vss 0.3f
cwm2b master2_b vss 0.3f
cws1 slave1 vss 0.3f
cws2 slave2 vss 0.3f
cwrst rst vss 1f

.ends tspc_div4
