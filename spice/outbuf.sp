.subckt outbuf vdd vss vbn tp tn clk_out

* INPUT COUPLING
* The tank sits at vdd, so the pair takes its bias through the caps from its own level.
* The coupling cap and the cap to vss take the gate swing down to about half. A full swing
* drove the pair into triode, the tail then rode the peaks, and its 2f ripple skewed the
* CML duty cycle.
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2                  $ 22 fF, about the tank load of 100 fF onto the bare gate
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdp gp vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2                $ 11 fF, sets the divider with the gate
xcdn gn vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xrbp gp vcm vss sky130_fd_pr__res_high_po w=0.35 l=39.6           $ 40 kOhm, corner 100 MHz, adds 0.1% to the tank loss
xrbn gn vcm vss sky130_fd_pr__res_high_po w=0.35 l=39.6

* COMMON-MODE LEVEL
* Five equal units set 0.8 vdd (1.44 V), which leaves the tail about 0.4 V.
xrv1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.6          $ 20 kOhm units, 18 uA
xrv2 vcm vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrv3 vcm1 vcm2 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrv4 vcm2 vcm3 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrv5 vcm3 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.6

* CML STAGE
* The pair's p-well is isolated and tied to the tail, because its gates ride above vdd
* and would overstress the oxide against a substrate at vss.
xm1 on gp tail tail sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ switches fully at 0.25 V input
xm2 op gn tail tail sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 600 uA at 10 uA/um
xrlp vdd on vss sky130_fd_pr__res_high_po w=1.41 l=5.3            $ 1.5 kOhm, 0.8 V swing
xrln vdd op vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* CONVERTER COUPLING
xccp on sp sky130_fd_pr__cap_mim_m3_1 w=7 l=7                     $ 100 fF, four times the inverter gate
xccn op sn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SELF-BIASED INVERTERS
* Each input rests at its own trip point, which holds the duty cycle as the corner moves the threshold.
* The feedback resistor is 20 kOhm so that the bias settles within a few ns of the operating point.
* Below that it loads the inverter and raises the duty cycle at ss and -40 C.
xm4 xp sp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18    $ fanout 1.6 into the driver, for swing at ss and -40 C
xm5 xp sp vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58        $ ratio trimmed for 50% duty
xrfp xp sp vss sky130_fd_pr__res_high_po w=0.35 l=19.6            $ 20 kOhm, 2.6 ns with the coupling cap
xm6 xn sn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm7 xn sn vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrfn xn sn vss sky130_fd_pr__res_high_po w=0.35 l=19.6

* DRIVERS
* The xn side drives its own copy, so both CML outputs, and through them tp and tn, stay matched.
xm8 drv xp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16         $ fanout 3.3 into the last stage
xm9 drv xp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=4 ad=3.045 as=4.567 pd=22.16 ps=33.24    $ the inverters' P/N ratio
xm12 drvb xn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm13 drvb xn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=4 ad=3.045 as=4.567 pd=22.16 ps=33.24

* CROSS-COUPLED INVERTERS
* Each single-ended CML output still rises through its load and falls through the tail, so a
* weak latch between drv and drvb holds them complementary and moves both edges to the
* differential crossing. It is a quarter of the driver, to avoid holding a state at ss and -40 C.
xm14 drvb drv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ a quarter of the driver
xm15 drvb drv vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ the driver's ratio
xm16 drv drvb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm17 drv drvb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LAST STAGE
xm10 clk_out drv vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74    $ 37 ps fall into 150 fF at tt
xm11 clk_out drv vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.165 pd=69.48 ps=81.06  $ 44 ps rise into 150 fF at tt

* WIRE LOADS
cwgp gp vss 1f                                                     $ the route from the tank is in dco_core
cwgn gn vss 1f
cbgp gp vss {0.72e-15*sw_fox_cap}                                 $ bottom plate of xcp: 3.48 x 3.48 um, 12.11 um2 x 12.37 + 13.92 um x 40.99
cbgn gn vss {0.72e-15*sw_fox_cap}
cwon on vss 2f
cwop op vss 2f
cwwell tail vdd 40f                                                $ p-well to deep n-well, 100 um2, a fixed capacitor as in dco_core
cwsp sp vss 1f
cwsn sn vss 1f
cwxp xp vss 2f
cwxn xn vss 2f
cwdrv drv vss 4f
cwdrvb drvb vss 4f
cwout clk_out vss 5f                                               $ route to the sampling network
.ends outbuf
