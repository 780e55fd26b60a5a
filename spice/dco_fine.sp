.subckt dco_fine tp tn
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ dith0 dith1
+ vdd vss

* THERMOMETER UNITS
xu0 tp tn fine0 vss dco_fine_unit
xu1 tp tn fine1 vss dco_fine_unit
xu2 tp tn fine2 vss dco_fine_unit
xu3 tp tn fine3 vss dco_fine_unit
xu4 tp tn fine4 vss dco_fine_unit
xu5 tp tn fine5 vss dco_fine_unit
xu6 tp tn fine6 vss dco_fine_unit
xu7 tp tn fine7 vss dco_fine_unit
xu8 tp tn fine8 vss dco_fine_unit
xu9 tp tn fine9 vss dco_fine_unit
xu10 tp tn fine10 vss dco_fine_unit
xu11 tp tn fine11 vss dco_fine_unit
xu12 tp tn fine12 vss dco_fine_unit
xu13 tp tn fine13 vss dco_fine_unit
xu14 tp tn fine14 vss dco_fine_unit
xu15 tp tn fine15 vss dco_fine_unit
xu16 tp tn fine16 vss dco_fine_unit
xu17 tp tn fine17 vss dco_fine_unit
xu18 tp tn fine18 vss dco_fine_unit
xu19 tp tn fine19 vss dco_fine_unit
xu20 tp tn fine20 vss dco_fine_unit
xu21 tp tn fine21 vss dco_fine_unit
xu22 tp tn fine22 vss dco_fine_unit
xu23 tp tn fine23 vss dco_fine_unit
xu24 tp tn fine24 vss dco_fine_unit
xu25 tp tn fine25 vss dco_fine_unit
xu26 tp tn fine26 vss dco_fine_unit
xu27 tp tn fine27 vss dco_fine_unit
xu28 tp tn fine28 vss dco_fine_unit
xu29 tp tn fine29 vss dco_fine_unit
xu30 tp tn fine30 vss dco_fine_unit
xu31 tp tn fine31 vss dco_fine_unit
xu32 tp tn fine32 vss dco_fine_unit
xu33 tp tn fine33 vss dco_fine_unit
xu34 tp tn fine34 vss dco_fine_unit
xu35 tp tn fine35 vss dco_fine_unit
xu36 tp tn fine36 vss dco_fine_unit
xu37 tp tn fine37 vss dco_fine_unit
xu38 tp tn fine38 vss dco_fine_unit
xu39 tp tn fine39 vss dco_fine_unit
xu40 tp tn fine40 vss dco_fine_unit
xu41 tp tn fine41 vss dco_fine_unit
xu42 tp tn fine42 vss dco_fine_unit
xu43 tp tn fine43 vss dco_fine_unit
xu44 tp tn fine44 vss dco_fine_unit
xu45 tp tn fine45 vss dco_fine_unit
xu46 tp tn fine46 vss dco_fine_unit
xu47 tp tn fine47 vss dco_fine_unit
xu48 tp tn fine48 vss dco_fine_unit
xu49 tp tn fine49 vss dco_fine_unit
xu50 tp tn fine50 vss dco_fine_unit
xu51 tp tn fine51 vss dco_fine_unit
xu52 tp tn fine52 vss dco_fine_unit
xu53 tp tn fine53 vss dco_fine_unit
xu54 tp tn fine54 vss dco_fine_unit
xu55 tp tn fine55 vss dco_fine_unit
xu56 tp tn fine56 vss dco_fine_unit
xu57 tp tn fine57 vss dco_fine_unit
xu58 tp tn fine58 vss dco_fine_unit
xu59 tp tn fine59 vss dco_fine_unit
xu60 tp tn fine60 vss dco_fine_unit
xu61 tp tn fine61 vss dco_fine_unit
xu62 tp tn fine62 vss dco_fine_unit
xu63 tp tn fine63 vss dco_fine_unit
xu64 tp tn fine64 vss dco_fine_unit
xu65 tp tn fine65 vss dco_fine_unit
xu66 tp tn fine66 vss dco_fine_unit
xu67 tp tn fine67 vss dco_fine_unit
xu68 tp tn fine68 vss dco_fine_unit
xu69 tp tn fine69 vss dco_fine_unit
xu70 tp tn fine70 vss dco_fine_unit
xu71 tp tn fine71 vss dco_fine_unit
xu72 tp tn fine72 vss dco_fine_unit
xu73 tp tn fine73 vss dco_fine_unit
xu74 tp tn fine74 vss dco_fine_unit
xu75 tp tn fine75 vss dco_fine_unit
xu76 tp tn fine76 vss dco_fine_unit
xu77 tp tn fine77 vss dco_fine_unit
xu78 tp tn fine78 vss dco_fine_unit
xu79 tp tn fine79 vss dco_fine_unit
xu80 tp tn fine80 vss dco_fine_unit
xu81 tp tn fine81 vss dco_fine_unit
xu82 tp tn fine82 vss dco_fine_unit
xu83 tp tn fine83 vss dco_fine_unit
xu84 tp tn fine84 vss dco_fine_unit
xu85 tp tn fine85 vss dco_fine_unit
xu86 tp tn fine86 vss dco_fine_unit
xu87 tp tn fine87 vss dco_fine_unit
xu88 tp tn fine88 vss dco_fine_unit
xu89 tp tn fine89 vss dco_fine_unit
xu90 tp tn fine90 vss dco_fine_unit
xu91 tp tn fine91 vss dco_fine_unit
xu92 tp tn fine92 vss dco_fine_unit
xu93 tp tn fine93 vss dco_fine_unit
xu94 tp tn fine94 vss dco_fine_unit
xu95 tp tn fine95 vss dco_fine_unit
xu96 tp tn fine96 vss dco_fine_unit
xu97 tp tn fine97 vss dco_fine_unit
xu98 tp tn fine98 vss dco_fine_unit
xu99 tp tn fine99 vss dco_fine_unit
xu100 tp tn fine100 vss dco_fine_unit
xu101 tp tn fine101 vss dco_fine_unit
xu102 tp tn fine102 vss dco_fine_unit
xu103 tp tn fine103 vss dco_fine_unit
xu104 tp tn fine104 vss dco_fine_unit
xu105 tp tn fine105 vss dco_fine_unit
xu106 tp tn fine106 vss dco_fine_unit
xu107 tp tn fine107 vss dco_fine_unit
xu108 tp tn fine108 vss dco_fine_unit
xu109 tp tn fine109 vss dco_fine_unit
xu110 tp tn fine110 vss dco_fine_unit
xu111 tp tn fine111 vss dco_fine_unit
xu112 tp tn fine112 vss dco_fine_unit
xu113 tp tn fine113 vss dco_fine_unit
xu114 tp tn fine114 vss dco_fine_unit
xu115 tp tn fine115 vss dco_fine_unit
xu116 tp tn fine116 vss dco_fine_unit
xu117 tp tn fine117 vss dco_fine_unit
xu118 tp tn fine118 vss dco_fine_unit
xu119 tp tn fine119 vss dco_fine_unit
xu120 tp tn fine120 vss dco_fine_unit
xu121 tp tn fine121 vss dco_fine_unit
xu122 tp tn fine122 vss dco_fine_unit
xu123 tp tn fine123 vss dco_fine_unit
xu124 tp tn fine124 vss dco_fine_unit
xu125 tp tn fine125 vss dco_fine_unit
xu126 tp tn fine126 vss dco_fine_unit
xu127 tp tn fine127 vss dco_fine_unit

* DITHER UNITS
xd0 tp tn dith0 vss dco_fine_unit
xd1 tp tn dith1 vss dco_fine_unit

* WIRING
cwtp tp vss 20f
cwtn tn vss 20f

.ends dco_fine

.subckt dco_fine_unit tp tn line vss

* INVERSION VARACTORS
* Gate on the tank and channel on the line, so a high line depletes the channel and removes capacitance
xp line tp line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn line tn line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dco_fine_unit
