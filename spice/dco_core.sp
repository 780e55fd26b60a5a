.subckt dco_core vdd vss en vbn tp tn

* CROSS-COUPLED PAIR
* The pair sits in an isolated p-well tied to the tail. With the body at vss a gate
* at the top of the swing would put 2.5 V across the oxide at ff.
xm1 tp tn tail tail sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=5.8 ps=26.4   $ 21 mS a device at ss with 2.5 mA each
xm2 tn tp tail tail sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=5.8 ps=26.4

* TAIL
* 445 um, not 500, because the tail's Vds sits 0.2 V above the reference diode and adds 10%,
* and the DCO must stay within 9 mW at tt
xm3 tail gate vss vss sky130_fd_pr__nfet_01v8 w=445 l=1 nf=45 ad=66 as=66 pd=26.1 ps=46.4

* ENABLE
xm4 gate en vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRING
cwtp tp vss 15f
cwtn tn vss 15f
cwtail tail vss 10f
* The p-well's junction to the deep n-well (400 um2 at about 0.3 fF/um2) is a fixed
* capacitor because the kit's pw2dn diode slows the transient fourfold.
cwwell tail vdd 150f
cwgate gate vss 5f

.ends dco_core
