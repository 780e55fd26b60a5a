* BETA MULTIPLIER BIAS
.subckt bias vdd vss en vbn vref

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CORE
* mn1 runs at exactly the mirror density of 10 uA/um at L = 1 um, so vbn needs no trim
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs src vss vss sky130_fd_pr__res_high_po w=0.35 l=3.6 ; sets 20 uA in mn2
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice mp2 for 40 uA into mn1
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
xmp3 vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref vref vss vss sky130_fd_pr__res_high_po w=0.35 l=25.8 ; 0.6 V at 20 uA
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* START-UP
xsup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, about 1 uA
xsdn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xskick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECOUPLING
xcbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* WIRE LOADS
cwvbn vbn vss 20f
cwvbp vbp vss 10f
cwvref vref vss 10f
.ends bias
