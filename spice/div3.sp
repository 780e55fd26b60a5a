.subckt div3 vreg vdd vss inj d3

* RING
xdn1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ lvt keeps the stage gain above 2 down to 0.9 V, twice minimum length for flicker
xdn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ as xdn1
xdn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ as xdn1

* INJECTION COUPLING
* The load gates rest at vss rather than at the injbuf trip point, so the loads have a
* full vreg of gate drive and f0 moves about 2% a trim code instead of 4%.
* xcc and xcg divide the injection so that the gates swing at most about 0.4 V below vss
* at the top trim code, where vreg reaches 1.47 V at ss. Undivided, the loads saw 2.07 V
* from gate to source there, against the 1.95 V that the 1.8 V devices allow.
xcc g inj sky130_fd_pr__cap_mim_m3_1 w=7 l=7                 $ 100 fF, about eight times the three load gates, met3 plate (second pin) on inj
xcg g vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5             $ 25 fF, 1.84 V of gate oxide at ss code 63 where 12.5 fF gave 1.94 V
xrg g vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5          $ about 26 k, 3.6 ns with xcc and xcg so the lock phase settles fast

* LOADS AND SYNCHRONIZER
xlp1 n1 g vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7
+ ad=0.27 as=0.27 pd=2.42 ps=2.42                             $ width sets 3*f0 = 2.4 GHz at vreg = 1.2 V, twice minimum length for flicker
xlp2 n2 g vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7
+ ad=0.27 as=0.27 pd=2.42 ps=2.42                             $ as xlp1
xlp3 n3 g vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7
+ ad=0.27 as=0.27 pd=2.42 ps=2.42                             $ as xlp1
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
cw_g g vss 2f                                                 $ xcc, xcg, xrg and the three load gates
cbcc inj vss 1.85f                                            $ bottom plate of xcc on inj, met3 to substrate: 53.0 um2 x 12.37 + 29.1 um x 40.99 aF

* RESTORER INPUT, NODE 1
xan1 a1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                             $ minimum, little load on the ring
xap1 a1 n1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                             $ lvt minimum length, twice xan1 for a mid-rail trip point

* LEVEL SHIFTER
xsn1 x a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ must flip the cross-coupled pair with only 0.9 V of gate drive
xsn2 y n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ as xsn1, n1 is the complement of a1
* The pull-ups are thick-oxide devices, because xsn2 couples each fall of n1 onto y, which
* then dips 0.3 V below vss and put 2.2 V across a 1.8 V device's gate at ff.
xsp1 x y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ minimum length, loses to xsn1 at 0.85 V and follows the ring up to 1.6 GHz
xsp2 y x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ as xsp1

* OUTPUT DRIVER
* x falls about 50 ps after a1 rises but rises about 170 ps after a1 falls, through the
* thick-oxide pull-up, so d3 = not x at a mid-rail trip point is high for about 70% of its
* period at ss, 1.71 V, -40 C, too long for tspc_div4's slaves in the low phase. Three
* stages, the first tripping low and the weak rises of xt and xb slowed by their kick
* loads, bring d3's high share near 50%.
xtn xt x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                             $ twice xtp, trips low on the slow rise of x
xtp xt x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                             $ minimum, half the gate load that xon and xop put on x
xbn xb xt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                             $ minimum
xbp xb xt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                             $ twice xbn for a mid-rail trip point
xon d3 xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                             $ edges near 100 ps into the 10 fF tspc_div4 clock
xop d3 xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94                             $ twice xon for equal edges
* Kick loads: without them the fast fall of x kicks xt 74 mV below vss, and the edges of
* xt and xb lift xb and d3 up to 66 mV past vdd at ff.
xcxt xt vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45          $ 4 fF at ff, as the tspc_div4 kick loads
xcxb xb vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45          $ as xcxt
cw_xt xt vss 0.5f                                             $ abutted stages
cw_xb xb vss 0.5f                                             $ abutted stages

* DUMMY LOADS, NODES 2 AND 3
* Copies of the restorer input and the gates it drives, because the lock range needs
* three equal phases.
xan2 a2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                             $ as xan1
xap2 a2 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                             $ as xap1
xgn2 vss a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ gate of xsn1
xhn2 vss n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ gate of xsn2
xan3 a3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                             $ as xan1
xap3 a3 n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                             $ as xap1
xgn3 vss a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ gate of xsn1
xhn3 vss n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ gate of xsn2
.ends div3
