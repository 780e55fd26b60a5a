.subckt dco_core vdd vss en vbn tp tn

* CROSS-COUPLED PAIR
* The pair sits in an isolated p-well tied to the tail. With the body at vss a gate
* at the top of the swing would put 2.5 V across the oxide at ff.
xm1 tp tn tail tail sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=5.8 ps=26.4   $ 21 mS a device at ss with 2.5 mA each
xm2 tn tp tail tail sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=5.8 ps=26.4

* TAIL
* vbn's current rises as 1/R^2 when the resistors fall, which put 2.0 V on the pair's oxide
* with ss transistors and low passives. The triode device below the mirror does not follow
* the resistors, so it cuts that rise over ss from 69% to 48%.
xm3 tail gate deg vss sky130_fd_pr__nfet_01v8 w=960 l=1 nf=96 ad=139.2 as=142.1 pd=55.68 ps=76.26   $ 5.3 mA at ss over the degeneration
xmd deg vdd vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=6.96 ps=17.54        $ about 20 Ohm, 0.1 V at ss

* ENABLE AND GATE FILTER
* vbn carries the bias core's noise, about 64 nV/rtHz at 1 MHz, and the tail turned it into
* the DCO's largest phase noise. The RC cuts it above 40 kHz, where the loop no longer
* corrects the DCO. It also slows the tail's turn-on to about 20 us, inside the sequencer's
* 40 us power wait.
xm4 vbs en vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf vbs gate vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 k, no DC current
xcf gate vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 ; 10 pF beside the mirror's 8 pF of gate
xm5 gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TANK WIRING
* Layout estimate a side, from the kit's nominal extraction figures to substrate (Magic
* technology file sky130A.tech, extract section, in aF/um2 of area and aF/um of edge),
* scaled by the kit's field-oxide capacitance factor of the corner (sw_fox_cap)
cwpairp tp vss {8.8e-15*sw_fox_cap}      $ pair: met1 drains 15 um2 x 25.78 + 103 um x 40.57 = 4.6f, met2 cross route 30 um2 x 17.5 + 62 um x 37.76 = 2.9f, poly gate bar 4 um2 x 106.13 + 17 um x 55.27 = 1.4f
cwpairn tn vss {8.8e-15*sw_fox_cap}
cwbufp tp vss {11.5e-15*sw_fox_cap}      $ both buffers: met3 1 um wide, 40 um to outbuf and 80 um to injbuf, 120 um2 x 12.37 + 244 um x 40.99
cwbufn tn vss {11.5e-15*sw_fox_cap}
cwcoilp tp vss {15.7e-15*sw_fox_cap}     $ coil run: met5 5 x 120 um and a 10 x 10 um port, 700 um2 x 6.32 + 290 um x 38.85
cwcoiln tn vss {15.7e-15*sw_fox_cap}

* OTHER WIRING
cwtail tail vss 10f
cwdeg deg vss 10f
* The p-well's junction to the deep n-well (400 um2 at about 0.3 fF/um2) is a fixed
* capacitor because the kit's pw2dn diode slows the transient fourfold.
cwwell tail vdd 150f
cwgate gate vss 5f
cwvbs vbs vss 2f

.ends dco_core
