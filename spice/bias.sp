.subckt bias vdd vss en vbn vref

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pfet
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls vbn and its 10 pF to vss within tens of ns
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos gates off

* CORE
* mn1 runs at exactly the mirror density of 10 uA/um at L = 1 um, so vbn needs no trim
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 uA
xmn2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; four times mn1's width at half its current
xrs src vss vss sky130_fd_pr__res_high_po w=0.35 l=7.52 ; sets 20 uA in mn2
* lvt loads, because a regular pfet needs about 1.3 V of source-gate voltage here and
* would push mn2 into triode at 1.71 V
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; twice mp2 for 40 uA into mn1
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; wide for a low source-gate voltage

* REFERENCE
* The diode's falling gate voltage and the rising drop across ra add to about +330 ppm/K,
* which is the slope that keeps the divider's lock plateau centred as the die warms.
xmp3 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; copy of mp2, 20 uA
xra vr vd vss sky130_fd_pr__res_high_po w=0.35 l=8 ; sets the temperature slope
xmd vd vd vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion, falls about 0.3 mV/K

* REFERENCE FILTER
* The divider brings vr down to about 0.6 V for the regulator's input pair and, with the
* capacitor, forms a pole near 100 kHz against supply ripple.
xrf vr vref vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 k
xrb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=400.7 ; 400 k, vref = 0.600 V at tt
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 ; 15 pF

* START-UP
xsup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, about 1 uA, and the kit has no valid ss model at L = 20 um
xsdn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outruns xsup once vbn is up
xsoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, static
xskick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long, so its leakage does not load vbp

* DECOUPLING
xcbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF each, against the DCO tail's kickback
xcbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* WIRE LOADS
cwvbn vbn vss 20f
cwvbp vbp vss 20f
cwsrc src vss 5f
cwvr vr vss 10f
cwvd vd vss 5f
cwvref vref vss 10f
cwkick kick vss 2f
cwenb enb vss 2f
.ends bias
