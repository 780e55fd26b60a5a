.subckt outbuf vdd vss vbn tp tn clk_out

* INPUT COUPLING
* The tank sits at vdd, so the pair takes its bias through the caps from its own level.
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7                      $ 100 fF, ten times the pair's gate
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrbp gp vcm vss sky130_fd_pr__res_high_po w=0.35 l=39.6           $ 40 kOhm, corner 36 MHz, adds 0.4% to the tank loss
xrbn gn vcm vss sky130_fd_pr__res_high_po w=0.35 l=39.6

* COMMON-MODE LEVEL
* Five equal units set 0.8 vdd (1.44 V), which leaves the tail about 0.4 V.
xrv1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.6          $ 20 kOhm units, 18 uA
xrv2 vcm vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrv3 vcm1 vcm2 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrv4 vcm2 vcm3 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrv5 vcm3 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.6

* CML STAGE
* The pair's p-well is isolated and tied to the tail, because its gates ride up to
* 2.1 V at ff and would overstress the oxide against a substrate at vss.
xm1 on gp tail tail sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ switches fully at 0.25 V input
xm2 op gn tail tail sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 600 uA at 10 uA/um
xrlp vdd on vss sky130_fd_pr__res_high_po w=1.41 l=5.3            $ 1.5 kOhm, 0.9 V swing
xrln vdd op vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* CONVERTER COUPLING
xccp on sp sky130_fd_pr__cap_mim_m3_1 w=5 l=5                     $ 50 fF, five times the inverter gate
xccn op sn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* SELF-BIASED INVERTERS
* Each input rests at its own trip point, which holds the duty cycle as the corner moves the threshold.
xm4 xp sp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38    $ fanout 3.5 into the driver
xm5 xp sp vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xrfp xp sp vss sky130_fd_pr__res_high_po w=0.35 l=49.2            $ 50 kOhm, sets the self-bias point
xm6 xn sn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm7 xn sn vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xrfn xn sn vss sky130_fd_pr__res_high_po w=0.35 l=49.2

* DRIVER
xm8 drv xp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16     $ fanout 3.3 into the last stage
xm9 drv xp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ ratio trimmed for 50% duty
xm10 clk_out drv vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74    $ 40 ps fall into 150 fF
xm11 clk_out drv vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.165 pd=69.48 ps=81.06  $ 49 ps rise into 150 fF

* DUMMY DRIVER
* Loads xn like xp, so both CML outputs, and through them tp and tn, stay matched.
xm12 dummy xn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm13 dummy xn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* WIRE LOADS
cwtp tp vss 2f                                                     $ cap bottom plate and route from the tank
cwtn tn vss 2f
cwgp gp vss 1f
cwgn gn vss 1f
cwon on vss 2f
cwop op vss 2f
cwwell tail vdd 40f                                                $ p-well to deep n-well, 100 um2, a fixed capacitor as in dco_core
cwsp sp vss 1f
cwsn sn vss 1f
cwxp xp vss 2f
cwxn xn vss 2f
cwdrv drv vss 4f
cwdummy dummy vss 4f
cwout clk_out vss 5f                                               $ route to the sampling network
.ends outbuf
