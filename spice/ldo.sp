* LOW-DROPOUT REGULATOR
.subckt ldo vdd vss en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg

* ERROR AMPLIFIER
* Native input pair, because vref at 0.6 V leaves no headroom for the tail under a regular pair
xtail tail vbn tsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA from vbn
xten tsw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xina mir fb tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinb gate vref tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/50 of the pass device
xld2 gate mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The resistor caps the amplifier gain so that the gate pole stays above the loop's crossover
xrgain mir gate vss sky130_fd_pr__res_high_po w=0.35 l=30 ; about 31k

* PASS DEVICE
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CAPACITOR
xco1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xco2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xco3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xco4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* TRIM INVERTERS
xip0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FEEDBACK LADDER
* Segment lengths were fitted at typical with the 2.4k bench load, so the loop's finite gain is
* already in the 12.5 mV step. Code 0 is the top tap.
xrtop vreg tap0 vss sky130_fd_pr__res_high_po w=1.41 l=129.72
xr1 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=7.95
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=7.67
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=7.39
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=7.13
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=6.89
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=6.65
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=6.43
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=6.21
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=6.00
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=5.80
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=5.61
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=5.43
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=5.25
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=5.08
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=4.92
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=1.41 l=4.76
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=1.41 l=4.62
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=1.41 l=4.33
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=1.41 l=4.20
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=1.41 l=4.07
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=1.41 l=3.95
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=1.41 l=3.83
xr24 tap23 tap24 vss sky130_fd_pr__res_high_po w=1.41 l=3.71
xr25 tap24 tap25 vss sky130_fd_pr__res_high_po w=1.41 l=3.60
xr26 tap25 tap26 vss sky130_fd_pr__res_high_po w=1.41 l=3.49
xr27 tap26 tap27 vss sky130_fd_pr__res_high_po w=1.41 l=3.39
xr28 tap27 tap28 vss sky130_fd_pr__res_high_po w=1.41 l=3.29
xr29 tap28 tap29 vss sky130_fd_pr__res_high_po w=1.41 l=3.19
xr30 tap29 tap30 vss sky130_fd_pr__res_high_po w=1.41 l=3.10
xr31 tap30 tap31 vss sky130_fd_pr__res_high_po w=1.41 l=3.01
xr32 tap31 tap32 vss sky130_fd_pr__res_high_po w=1.41 l=2.92
xr33 tap32 tap33 vss sky130_fd_pr__res_high_po w=1.41 l=2.84
xr34 tap33 tap34 vss sky130_fd_pr__res_high_po w=1.41 l=2.76
xr35 tap34 tap35 vss sky130_fd_pr__res_high_po w=1.41 l=2.68
xr36 tap35 tap36 vss sky130_fd_pr__res_high_po w=1.41 l=2.60
xr37 tap36 tap37 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xr38 tap37 tap38 vss sky130_fd_pr__res_high_po w=1.41 l=2.46
xr39 tap38 tap39 vss sky130_fd_pr__res_high_po w=1.41 l=2.39
xr40 tap39 tap40 vss sky130_fd_pr__res_high_po w=1.41 l=2.32
xr41 tap40 tap41 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr42 tap41 tap42 vss sky130_fd_pr__res_high_po w=1.41 l=2.20
xr43 tap42 tap43 vss sky130_fd_pr__res_high_po w=1.41 l=2.14
xr44 tap43 tap44 vss sky130_fd_pr__res_high_po w=1.41 l=2.09
xr45 tap44 tap45 vss sky130_fd_pr__res_high_po w=1.41 l=2.03
xr46 tap45 tap46 vss sky130_fd_pr__res_high_po w=1.41 l=1.98
xr47 tap46 tap47 vss sky130_fd_pr__res_high_po w=1.41 l=1.93
xr48 tap47 tap48 vss sky130_fd_pr__res_high_po w=1.41 l=1.89
xr49 tap48 tap49 vss sky130_fd_pr__res_high_po w=1.41 l=1.85
xr50 tap49 tap50 vss sky130_fd_pr__res_high_po w=1.41 l=1.80
xr51 tap50 tap51 vss sky130_fd_pr__res_high_po w=1.41 l=1.76
xr52 tap51 tap52 vss sky130_fd_pr__res_high_po w=1.41 l=1.73
xr53 tap52 tap53 vss sky130_fd_pr__res_high_po w=1.41 l=1.70
xr54 tap53 tap54 vss sky130_fd_pr__res_high_po w=1.41 l=1.67
xr55 tap54 tap55 vss sky130_fd_pr__res_high_po w=1.41 l=1.65
xr56 tap55 tap56 vss sky130_fd_pr__res_high_po w=1.41 l=1.63
xr57 tap56 tap57 vss sky130_fd_pr__res_high_po w=1.41 l=1.61
xr58 tap57 tap58 vss sky130_fd_pr__res_high_po w=1.41 l=1.60
xr59 tap58 tap59 vss sky130_fd_pr__res_high_po w=1.41 l=1.59
xr60 tap59 tap60 vss sky130_fd_pr__res_high_po w=1.41 l=1.59
xr61 tap60 tap61 vss sky130_fd_pr__res_high_po w=1.41 l=1.58
xr62 tap61 tap62 vss sky130_fd_pr__res_high_po w=1.41 l=1.58
xr63 tap62 tap63 vss sky130_fd_pr__res_high_po w=1.41 l=1.58
xrbot tap63 vss vss sky130_fd_pr__res_high_po w=1.41 l=222.78

* TAP SELECT
* NMOS-only switches are enough because the selected tap sits near vref and drives only a gate
xs0_0a tap0 trimb0 s1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_1b tap1 trim0 s1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_2a tap2 trimb0 s1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_3b tap3 trim0 s1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_4a tap4 trimb0 s1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_5b tap5 trim0 s1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_6a tap6 trimb0 s1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_7b tap7 trim0 s1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_8a tap8 trimb0 s1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_9b tap9 trim0 s1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_10a tap10 trimb0 s1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_11b tap11 trim0 s1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_12a tap12 trimb0 s1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_13b tap13 trim0 s1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_14a tap14 trimb0 s1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_15b tap15 trim0 s1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_16a tap16 trimb0 s1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_17b tap17 trim0 s1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_18a tap18 trimb0 s1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_19b tap19 trim0 s1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_20a tap20 trimb0 s1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_21b tap21 trim0 s1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_22a tap22 trimb0 s1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_23b tap23 trim0 s1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_24a tap24 trimb0 s1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_25b tap25 trim0 s1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_26a tap26 trimb0 s1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_27b tap27 trim0 s1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_28a tap28 trimb0 s1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_29b tap29 trim0 s1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_30a tap30 trimb0 s1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_31b tap31 trim0 s1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_32a tap32 trimb0 s1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_33b tap33 trim0 s1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_34a tap34 trimb0 s1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_35b tap35 trim0 s1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_36a tap36 trimb0 s1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_37b tap37 trim0 s1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_38a tap38 trimb0 s1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_39b tap39 trim0 s1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_40a tap40 trimb0 s1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_41b tap41 trim0 s1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_42a tap42 trimb0 s1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_43b tap43 trim0 s1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_44a tap44 trimb0 s1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_45b tap45 trim0 s1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_46a tap46 trimb0 s1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_47b tap47 trim0 s1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_48a tap48 trimb0 s1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_49b tap49 trim0 s1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_50a tap50 trimb0 s1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_51b tap51 trim0 s1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_52a tap52 trimb0 s1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_53b tap53 trim0 s1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_54a tap54 trimb0 s1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_55b tap55 trim0 s1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_56a tap56 trimb0 s1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_57b tap57 trim0 s1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_58a tap58 trimb0 s1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_59b tap59 trim0 s1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_60a tap60 trimb0 s1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_61b tap61 trim0 s1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_62a tap62 trimb0 s1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_63b tap63 trim0 s1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_0a s1_0 trimb1 s2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_1b s1_1 trim1 s2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_2a s1_2 trimb1 s2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_3b s1_3 trim1 s2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_4a s1_4 trimb1 s2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_5b s1_5 trim1 s2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_6a s1_6 trimb1 s2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_7b s1_7 trim1 s2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_8a s1_8 trimb1 s2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_9b s1_9 trim1 s2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_10a s1_10 trimb1 s2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_11b s1_11 trim1 s2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_12a s1_12 trimb1 s2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_13b s1_13 trim1 s2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_14a s1_14 trimb1 s2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_15b s1_15 trim1 s2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_16a s1_16 trimb1 s2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_17b s1_17 trim1 s2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_18a s1_18 trimb1 s2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_19b s1_19 trim1 s2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_20a s1_20 trimb1 s2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_21b s1_21 trim1 s2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_22a s1_22 trimb1 s2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_23b s1_23 trim1 s2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_24a s1_24 trimb1 s2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_25b s1_25 trim1 s2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_26a s1_26 trimb1 s2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_27b s1_27 trim1 s2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_28a s1_28 trimb1 s2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_29b s1_29 trim1 s2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_30a s1_30 trimb1 s2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_31b s1_31 trim1 s2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_0a s2_0 trimb2 s3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_1b s2_1 trim2 s3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_2a s2_2 trimb2 s3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_3b s2_3 trim2 s3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_4a s2_4 trimb2 s3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_5b s2_5 trim2 s3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_6a s2_6 trimb2 s3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_7b s2_7 trim2 s3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_8a s2_8 trimb2 s3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_9b s2_9 trim2 s3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_10a s2_10 trimb2 s3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_11b s2_11 trim2 s3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_12a s2_12 trimb2 s3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_13b s2_13 trim2 s3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_14a s2_14 trimb2 s3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_15b s2_15 trim2 s3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_0a s3_0 trimb3 s4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_1b s3_1 trim3 s4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_2a s3_2 trimb3 s4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_3b s3_3 trim3 s4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_4a s3_4 trimb3 s4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_5b s3_5 trim3 s4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_6a s3_6 trimb3 s4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_7b s3_7 trim3 s4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_0a s4_0 trimb4 s5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_1b s4_1 trim4 s5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_2a s4_2 trimb4 s5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_3b s4_3 trim4 s5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_0a s5_0 trimb5 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_1b s5_1 trim5 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cwgate gate vss 20f
cwfb fb vss 20f
cwvreg vreg vss 200f
.ends ldo
