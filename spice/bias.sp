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

* PTAT CURRENT
* A weak-inversion multiplier of its own sets 2.6 uA at tt as n*Vt*ln(8)/rw. Its current
* rises with temperature as the ring's load needs and follows the resistors only as 1/R, not
* as 1/R^2 like the core above.
xpw1 qg qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; one unit of every mirror branch, equal sizes so the ratio holds over temperature
xpw2 qn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmw1 qn qn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; wide for weak inversion at 2.6 uA, lvt for headroom
xmw2 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; eight units for a density ratio of 8
xmw3 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmw4 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmw5 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmw6 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmw7 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmw8 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmw9 qg qn rw vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrw rw vss vss sky130_fd_pr__res_high_po w=0.35 l=28 ; 28 k, about 75 mV across it at tt

* RING LOAD REPLICA
* vr is the source-gate voltage of one ring load, gate and drain at vss, at about 20 uA.
* The mirror units are long for output resistance and wide for a low saturation voltage,
* because with ss devices, low resistors and 125 C the replica leaves its copies under
* 0.4 V at 1.71 V, and at W = 4 um, L = 2 um vref moved by 73 mV/V of supply there.
* The ring's plateau in vreg follows it within a few percent over process and temperature,
* so the trim code moves little from corner to corner. The copies take their gate through
* a low-pass to vdd, because the PTAT loop's gate line lags the supply by about 7% at 1 MHz.
xrqm qg qm vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 k, no DC current
xcqm qm vdd sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36 ; 2.5 pF, pole near 130 kHz
xpw3 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; eight units, 20 uA into the replica
xpw4 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw5 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw6 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw7 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw8 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw9 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw10 vr qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmq vr vss vss vr sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7 ad=0.27 as=0.27 pd=2.42 ps=2.42 ; the ring's load device

* REFERENCE FILTER
* The divider brings vr down to about 0.6 V for the regulator's input pair and, with the
* capacitor, forms a pole near 60 kHz against supply ripple.
xrf vr vref vss sky130_fd_pr__res_high_po w=0.35 l=350 ; 350 k
xrb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 k, vref = 0.600 V at tt
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 ; 15 pF

* START-UP
xsup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, about 1 uA, and the kit has no valid ss model at L = 20 um
xsdn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outruns xsup once vbn is up
xsoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, static
xskick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long, so its leakage does not load vbp
xwkick qn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.07 uA from the core, starts the PTAT loop
xwoff qg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the PTAT mirror off

* DECOUPLING
xcbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF each, against the DCO tail's kickback
xcbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* WIRE LOADS
cwvbn vbn vss 20f
cwvbp vbp vss 20f
cwsrc src vss 5f
cwqg qg vss 10f
cwqn qn vss 20f
cwqm qm vss 15f
cwrw rw vss 5f
cwvr vr vss 15f
cwvref vref vss 10f
cwkick kick vss 2f
cwenb enb vss 2f
.ends bias
