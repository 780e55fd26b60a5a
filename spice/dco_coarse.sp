.subckt dco_coarse tp tn band0 band1 band2 band3 band4 vdd vss

* FIXED TANK CAPACITANCE
* Sets the top of the range at band 31, where every unit is off. Two halves face opposite
* ways, so each tank node carries one met3 bottom plate.
xcfp tp tn sky130_fd_pr__cap_mim_m3_1 w=18.49 l=18.49
xcfn tn tp sky130_fd_pr__cap_mim_m3_1 w=18.49 l=18.49

* SWITCH DRIVERS
* An on switch is driven to vsw, 0.9 vdd. Its plates dip about 50 mV below vss with
* the tank's common-mode ripple, and a full vdd would then put 1.93 V on its oxide at ff.
xp0 on0 band0 vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 on0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 on1 band1 vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 on1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 on2 band2 vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 on2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 on3 band3 vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 on3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4 on4 band4 vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 on4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PLATE BIAS DRIVERS
* An off unit holds its plates at vhalf rather than vdd, so the plates swing
* about mid-rail and the off switch keeps its gate-drain voltage below 1.95 V.
xpb0 pbias0 on0 vhalf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb0 pbias0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1 pbias1 on1 vhalf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb1 pbias1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2 pbias2 on2 vhalf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb2 pbias2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb3 pbias3 on3 vhalf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb3 pbias3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb4 pbias4 on4 vhalf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb4 pbias4 on4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SWITCH GATE LEVEL
xrs1 vdd vsw vss sky130_fd_pr__res_high_po w=0.35 l=10           $ 1 to 9 divider, 15 uA
xrs2 vsw vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xcs vsw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ carries the switch gates of a bit as it turns on

* MID-RAIL LEVEL
xrh1 vdd vhalf vss sky130_fd_pr__res_high_po w=0.35 l=100          $ about 115 kOhm each, 8 uA
xrh2 vhalf vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xch vhalf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                 $ holds vhalf while a bit switches

* BIT 0
xu0 tp tn on0 pbias0 vss dco_coarse_unit

* BIT 1
xu1 tp tn on1 pbias1 vss dco_coarse_unit
xu2 tp tn on1 pbias1 vss dco_coarse_unit

* BIT 2
xu3 tp tn on2 pbias2 vss dco_coarse_unit
xu4 tp tn on2 pbias2 vss dco_coarse_unit
xu5 tp tn on2 pbias2 vss dco_coarse_unit
xu6 tp tn on2 pbias2 vss dco_coarse_unit

* BIT 3
xu7 tp tn on3 pbias3 vss dco_coarse_unit
xu8 tp tn on3 pbias3 vss dco_coarse_unit
xu9 tp tn on3 pbias3 vss dco_coarse_unit
xu10 tp tn on3 pbias3 vss dco_coarse_unit
xu11 tp tn on3 pbias3 vss dco_coarse_unit
xu12 tp tn on3 pbias3 vss dco_coarse_unit
xu13 tp tn on3 pbias3 vss dco_coarse_unit
xu14 tp tn on3 pbias3 vss dco_coarse_unit

* BIT 4
xu15 tp tn on4 pbias4 vss dco_coarse_unit
xu16 tp tn on4 pbias4 vss dco_coarse_unit
xu17 tp tn on4 pbias4 vss dco_coarse_unit
xu18 tp tn on4 pbias4 vss dco_coarse_unit
xu19 tp tn on4 pbias4 vss dco_coarse_unit
xu20 tp tn on4 pbias4 vss dco_coarse_unit
xu21 tp tn on4 pbias4 vss dco_coarse_unit
xu22 tp tn on4 pbias4 vss dco_coarse_unit
xu23 tp tn on4 pbias4 vss dco_coarse_unit
xu24 tp tn on4 pbias4 vss dco_coarse_unit
xu25 tp tn on4 pbias4 vss dco_coarse_unit
xu26 tp tn on4 pbias4 vss dco_coarse_unit
xu27 tp tn on4 pbias4 vss dco_coarse_unit
xu28 tp tn on4 pbias4 vss dco_coarse_unit
xu29 tp tn on4 pbias4 vss dco_coarse_unit
xu30 tp tn on4 pbias4 vss dco_coarse_unit

* TANK WIRING
* Layout estimate a side, from the kit's nominal extraction figures to substrate (Magic
* technology file sky130A.tech, extract section), scaled by the kit's field-oxide
* capacitance factor of the corner (sw_fox_cap, 0.81 to 1.19). A met3 bottom plate
* overlaps its MIM by 0.14 um on each edge.
cbfixp tp vss {7.44e-15*sw_fox_cap}      $ bottom plate of xcfn: 18.77 x 18.77 um, 352.3 um2 x 12.37 + 75.08 um x 40.99
cbfixn tn vss {7.44e-15*sw_fox_cap}      $ bottom plate of xcfp
cwrailp tp vss {32.8e-15*sw_fox_cap}     $ met4 rail 3 x 330 um over 31 units at 8 um, the fixed halves and the fine coupler: 990 um2 x 8.42 + 666 um x 36.68
cwrailn tn vss {32.8e-15*sw_fox_cap}

* OTHER WIRING
cwvhalf vhalf vss 5f
cwvsw vsw vss 5f
cwpbias0 pbias0 vss 3f
cwpbias1 pbias1 vss 4f
cwpbias2 pbias2 vss 6f
cwpbias3 pbias3 vss 10f
cwpbias4 pbias4 vss 18f

.ends dco_coarse

.subckt dco_coarse_unit tp tn on bias vss

* SWITCHED CAPACITORS
* The bottom plates face the switch, where an on unit holds them at its virtual ground
xcp tp plate_p sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
xcn tn plate_n sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59

* SWITCH
* Its junctions load the off unit's plates. At 24 um they narrowed the range and raised
* the fine step at ff's top band, so the switch is 16 um.
xsw plate_p on plate_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=9.16 ps=9.16

* PLATE BIAS
* The plates follow the bit's bias line, 0 when the unit is on and vhalf when it is off
xrp plate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn plate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=100
cwp plate_p vss 2f
cwn plate_n vss 2f
cbp plate_p vss {1.39e-15*sw_fox_cap}    $ bottom plate: 5.87 x 5.87 um, 34.46 um2 x 12.37 + 23.48 um x 40.99
cbn plate_n vss {1.39e-15*sw_fox_cap}

.ends dco_coarse_unit
