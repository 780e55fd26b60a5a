.subckt dco_fine vdd vss tp tn
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ dith0 dith1

* COUPLING TO THE TANK
* The varactor gates sit on rails AC-coupled from the tank and held at vdd/2, so
* every gate stays within 1.95 V of its line and of the substrate over the swing.
xccp tp fp sky130_fd_pr__cap_mim_m3_1 w=40 l=40                     $ 3.2 pF at typical, more than ten times the bank
xccn tn fn sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrbp fp vmid vss sky130_fd_pr__res_high_po w=0.35 l=200            $ about 230 kOhm, under 0.1% of the tank loss
xrbn fn vmid vss sky130_fd_pr__res_high_po w=0.35 l=200

* RAIL LEVEL
xrm1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=100           $ about 115 kOhm each, 8 uA
xrm2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* THERMOMETER UNITS
xu0 fp fn fine0 vss dco_fine_unit
xu1 fp fn fine1 vss dco_fine_unit
xu2 fp fn fine2 vss dco_fine_unit
xu3 fp fn fine3 vss dco_fine_unit
xu4 fp fn fine4 vss dco_fine_unit
xu5 fp fn fine5 vss dco_fine_unit
xu6 fp fn fine6 vss dco_fine_unit
xu7 fp fn fine7 vss dco_fine_unit
xu8 fp fn fine8 vss dco_fine_unit
xu9 fp fn fine9 vss dco_fine_unit
xu10 fp fn fine10 vss dco_fine_unit
xu11 fp fn fine11 vss dco_fine_unit
xu12 fp fn fine12 vss dco_fine_unit
xu13 fp fn fine13 vss dco_fine_unit
xu14 fp fn fine14 vss dco_fine_unit
xu15 fp fn fine15 vss dco_fine_unit
xu16 fp fn fine16 vss dco_fine_unit
xu17 fp fn fine17 vss dco_fine_unit
xu18 fp fn fine18 vss dco_fine_unit
xu19 fp fn fine19 vss dco_fine_unit
xu20 fp fn fine20 vss dco_fine_unit
xu21 fp fn fine21 vss dco_fine_unit
xu22 fp fn fine22 vss dco_fine_unit
xu23 fp fn fine23 vss dco_fine_unit
xu24 fp fn fine24 vss dco_fine_unit
xu25 fp fn fine25 vss dco_fine_unit
xu26 fp fn fine26 vss dco_fine_unit
xu27 fp fn fine27 vss dco_fine_unit
xu28 fp fn fine28 vss dco_fine_unit
xu29 fp fn fine29 vss dco_fine_unit
xu30 fp fn fine30 vss dco_fine_unit
xu31 fp fn fine31 vss dco_fine_unit
xu32 fp fn fine32 vss dco_fine_unit
xu33 fp fn fine33 vss dco_fine_unit
xu34 fp fn fine34 vss dco_fine_unit
xu35 fp fn fine35 vss dco_fine_unit
xu36 fp fn fine36 vss dco_fine_unit
xu37 fp fn fine37 vss dco_fine_unit
xu38 fp fn fine38 vss dco_fine_unit
xu39 fp fn fine39 vss dco_fine_unit
xu40 fp fn fine40 vss dco_fine_unit
xu41 fp fn fine41 vss dco_fine_unit
xu42 fp fn fine42 vss dco_fine_unit
xu43 fp fn fine43 vss dco_fine_unit
xu44 fp fn fine44 vss dco_fine_unit
xu45 fp fn fine45 vss dco_fine_unit
xu46 fp fn fine46 vss dco_fine_unit
xu47 fp fn fine47 vss dco_fine_unit
xu48 fp fn fine48 vss dco_fine_unit
xu49 fp fn fine49 vss dco_fine_unit
xu50 fp fn fine50 vss dco_fine_unit
xu51 fp fn fine51 vss dco_fine_unit
xu52 fp fn fine52 vss dco_fine_unit
xu53 fp fn fine53 vss dco_fine_unit
xu54 fp fn fine54 vss dco_fine_unit
xu55 fp fn fine55 vss dco_fine_unit
xu56 fp fn fine56 vss dco_fine_unit
xu57 fp fn fine57 vss dco_fine_unit
xu58 fp fn fine58 vss dco_fine_unit
xu59 fp fn fine59 vss dco_fine_unit
xu60 fp fn fine60 vss dco_fine_unit
xu61 fp fn fine61 vss dco_fine_unit
xu62 fp fn fine62 vss dco_fine_unit
xu63 fp fn fine63 vss dco_fine_unit
xu64 fp fn fine64 vss dco_fine_unit
xu65 fp fn fine65 vss dco_fine_unit
xu66 fp fn fine66 vss dco_fine_unit
xu67 fp fn fine67 vss dco_fine_unit
xu68 fp fn fine68 vss dco_fine_unit
xu69 fp fn fine69 vss dco_fine_unit
xu70 fp fn fine70 vss dco_fine_unit
xu71 fp fn fine71 vss dco_fine_unit
xu72 fp fn fine72 vss dco_fine_unit
xu73 fp fn fine73 vss dco_fine_unit
xu74 fp fn fine74 vss dco_fine_unit
xu75 fp fn fine75 vss dco_fine_unit
xu76 fp fn fine76 vss dco_fine_unit
xu77 fp fn fine77 vss dco_fine_unit
xu78 fp fn fine78 vss dco_fine_unit
xu79 fp fn fine79 vss dco_fine_unit
xu80 fp fn fine80 vss dco_fine_unit
xu81 fp fn fine81 vss dco_fine_unit
xu82 fp fn fine82 vss dco_fine_unit
xu83 fp fn fine83 vss dco_fine_unit
xu84 fp fn fine84 vss dco_fine_unit
xu85 fp fn fine85 vss dco_fine_unit
xu86 fp fn fine86 vss dco_fine_unit
xu87 fp fn fine87 vss dco_fine_unit
xu88 fp fn fine88 vss dco_fine_unit
xu89 fp fn fine89 vss dco_fine_unit
xu90 fp fn fine90 vss dco_fine_unit
xu91 fp fn fine91 vss dco_fine_unit
xu92 fp fn fine92 vss dco_fine_unit
xu93 fp fn fine93 vss dco_fine_unit
xu94 fp fn fine94 vss dco_fine_unit
xu95 fp fn fine95 vss dco_fine_unit
xu96 fp fn fine96 vss dco_fine_unit
xu97 fp fn fine97 vss dco_fine_unit
xu98 fp fn fine98 vss dco_fine_unit
xu99 fp fn fine99 vss dco_fine_unit
xu100 fp fn fine100 vss dco_fine_unit
xu101 fp fn fine101 vss dco_fine_unit
xu102 fp fn fine102 vss dco_fine_unit
xu103 fp fn fine103 vss dco_fine_unit
xu104 fp fn fine104 vss dco_fine_unit
xu105 fp fn fine105 vss dco_fine_unit
xu106 fp fn fine106 vss dco_fine_unit
xu107 fp fn fine107 vss dco_fine_unit
xu108 fp fn fine108 vss dco_fine_unit
xu109 fp fn fine109 vss dco_fine_unit
xu110 fp fn fine110 vss dco_fine_unit
xu111 fp fn fine111 vss dco_fine_unit
xu112 fp fn fine112 vss dco_fine_unit
xu113 fp fn fine113 vss dco_fine_unit
xu114 fp fn fine114 vss dco_fine_unit
xu115 fp fn fine115 vss dco_fine_unit
xu116 fp fn fine116 vss dco_fine_unit
xu117 fp fn fine117 vss dco_fine_unit
xu118 fp fn fine118 vss dco_fine_unit
xu119 fp fn fine119 vss dco_fine_unit
xu120 fp fn fine120 vss dco_fine_unit
xu121 fp fn fine121 vss dco_fine_unit
xu122 fp fn fine122 vss dco_fine_unit
xu123 fp fn fine123 vss dco_fine_unit
xu124 fp fn fine124 vss dco_fine_unit
xu125 fp fn fine125 vss dco_fine_unit
xu126 fp fn fine126 vss dco_fine_unit
xu127 fp fn fine127 vss dco_fine_unit

* DITHER UNITS
xd0 fp fn dith0 vss dco_fine_unit
xd1 fp fn dith1 vss dco_fine_unit

* RAIL WIRING
* Layout estimate a rail, from the kit's nominal extraction figures to substrate (Magic
* technology file sky130A.tech, extract section), scaled by the kit's field-oxide
* capacitance factor of the corner (sw_fox_cap). The couplers' taps are on the tank rails.
cbfp fp vss {26.7e-15*sw_fox_cap}        $ bottom plate of xccp: 40.28 x 40.28 um, 1622.5 um2 x 12.37 + 161.1 um x 40.99
cbfn fn vss {26.7e-15*sw_fox_cap}
cwfp fp vss {49.6e-15*sw_fox_cap}        $ met2 0.5 x 205 um along 130 units, 102.5 um2 x 17.5 + 411 um x 37.76 = 17.3f, and 130 gate taps of poly 0.3 um2 x 106.13 + 2.5 um x 55.27 and met1 0.2 um2 x 25.78 + 1.8 um x 40.57 = 32.3f
cwfn fn vss {49.6e-15*sw_fox_cap}

* OTHER WIRING
cwvmid vmid vss 5f

.ends dco_fine

.subckt dco_fine_unit fp fn line vss

* INVERSION VARACTORS
* Gate on the rail and channel on the line, so a high line depletes the channel and removes capacitance
xp line fp line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn line fn line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dco_fine_unit
