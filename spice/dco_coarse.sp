.subckt dco_coarse tp tn band0 band1 band2 band3 band4 vdd vss

* FIXED TANK CAPACITANCE
* Sets the top of the range at band 31, where every unit is off
xcf tp tn sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* SWITCH DRIVERS
xp0 on0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 on0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 on1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 on1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 on2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 on2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 on3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 on3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4 on4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 on4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 0
xu0 tp tn on0 band0 vss dco_coarse_unit

* BIT 1
xu1 tp tn on1 band1 vss dco_coarse_unit
xu2 tp tn on1 band1 vss dco_coarse_unit

* BIT 2
xu3 tp tn on2 band2 vss dco_coarse_unit
xu4 tp tn on2 band2 vss dco_coarse_unit
xu5 tp tn on2 band2 vss dco_coarse_unit
xu6 tp tn on2 band2 vss dco_coarse_unit

* BIT 3
xu7 tp tn on3 band3 vss dco_coarse_unit
xu8 tp tn on3 band3 vss dco_coarse_unit
xu9 tp tn on3 band3 vss dco_coarse_unit
xu10 tp tn on3 band3 vss dco_coarse_unit
xu11 tp tn on3 band3 vss dco_coarse_unit
xu12 tp tn on3 band3 vss dco_coarse_unit
xu13 tp tn on3 band3 vss dco_coarse_unit
xu14 tp tn on3 band3 vss dco_coarse_unit

* BIT 4
xu15 tp tn on4 band4 vss dco_coarse_unit
xu16 tp tn on4 band4 vss dco_coarse_unit
xu17 tp tn on4 band4 vss dco_coarse_unit
xu18 tp tn on4 band4 vss dco_coarse_unit
xu19 tp tn on4 band4 vss dco_coarse_unit
xu20 tp tn on4 band4 vss dco_coarse_unit
xu21 tp tn on4 band4 vss dco_coarse_unit
xu22 tp tn on4 band4 vss dco_coarse_unit
xu23 tp tn on4 band4 vss dco_coarse_unit
xu24 tp tn on4 band4 vss dco_coarse_unit
xu25 tp tn on4 band4 vss dco_coarse_unit
xu26 tp tn on4 band4 vss dco_coarse_unit
xu27 tp tn on4 band4 vss dco_coarse_unit
xu28 tp tn on4 band4 vss dco_coarse_unit
xu29 tp tn on4 band4 vss dco_coarse_unit
xu30 tp tn on4 band4 vss dco_coarse_unit

* WIRING
cwtp tp vss 30f
cwtn tn vss 30f

.ends dco_coarse

.subckt dco_coarse_unit tp tn on bias vss

* SWITCHED CAPACITORS
xcp tp plate_p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xcn tn plate_n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* SWITCH
* 24 um keeps the unit's on-state Q near 70
xsw plate_p on plate_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.16 ps=13.16

* SWITCH NODE BIAS
* The nodes follow the band line, so an off switch sits at vdd with its junctions reverse biased
xrp plate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn plate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=100
cwp plate_p vss 2f
cwn plate_n vss 2f

.ends dco_coarse_unit
