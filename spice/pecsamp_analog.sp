.subckt pecsamp_analog vdd vss en ref coilp coiln clk_out
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ dith0 dith1 trim0 trim1 trim2 trim3 trim4 trim5 bbpd_out ph0 ph1 fb div_reset

* BIAS AND REGULATOR
xbias vdd vss en vbn vref bias
xldo vdd vss en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo

* DCO
xcore vdd vss en vbn coilp coiln dco_core
xcoarse coilp coiln band0 band1 band2 band3 band4 vdd vss dco_coarse
xfine vdd vss coilp coiln
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ dith0 dith1 dco_fine

* BUFFERS
xout vdd vss vbn coilp coiln clk_out outbuf
xinj vreg vss coilp coiln inj injbuf

* DIVIDERS
xdiv3 vreg vdd vss inj d3 div3
xdiv4 vdd vss d3 ph0 ph1 div_reset tspc_div4
xdiv2 vdd vss ph0 fb fbb div_reset tspc_div2

* DETECTOR
xpd vdd vss ref fb fbb bbpd_out bbpd

* WIRE LOADS
* routes between blocks, about 0.1 fF/um on metal 2
cw_d3 d3 vss 3f
cw_ph0 ph0 vss 4f
cw_fb fb vss 4f
cw_fbb fbb vss 3f
cw_inj inj vss 2f
cw_div_reset div_reset vss 3f
.ends pecsamp_analog
