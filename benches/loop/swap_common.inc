* SAMPLING GRID
* A breakpoint every 1 ps for 100 ps from TGRID in each reference cycle keeps
* the steps fine where the detector samples fb and where the errors are read.
vgrid grid 0 pwl(0 0 {TGRID + 0p} 0 {TGRID + 1p} 1 {TGRID + 2p} 0 {TGRID + 3p} 1 {TGRID + 4p} 0
+ {TGRID + 5p} 1 {TGRID + 6p} 0 {TGRID + 7p} 1 {TGRID + 8p} 0 {TGRID + 9p} 1 {TGRID + 10p} 0
+ {TGRID + 11p} 1 {TGRID + 12p} 0 {TGRID + 13p} 1 {TGRID + 14p} 0 {TGRID + 15p} 1 {TGRID + 16p} 0
+ {TGRID + 17p} 1 {TGRID + 18p} 0 {TGRID + 19p} 1 {TGRID + 20p} 0 {TGRID + 21p} 1 {TGRID + 22p} 0
+ {TGRID + 23p} 1 {TGRID + 24p} 0 {TGRID + 25p} 1 {TGRID + 26p} 0 {TGRID + 27p} 1 {TGRID + 28p} 0
+ {TGRID + 29p} 1 {TGRID + 30p} 0 {TGRID + 31p} 1 {TGRID + 32p} 0 {TGRID + 33p} 1 {TGRID + 34p} 0
+ {TGRID + 35p} 1 {TGRID + 36p} 0 {TGRID + 37p} 1 {TGRID + 38p} 0 {TGRID + 39p} 1 {TGRID + 40p} 0
+ {TGRID + 41p} 1 {TGRID + 42p} 0 {TGRID + 43p} 1 {TGRID + 44p} 0 {TGRID + 45p} 1 {TGRID + 46p} 0
+ {TGRID + 47p} 1 {TGRID + 48p} 0 {TGRID + 49p} 1 {TGRID + 50p} 0 {TGRID + 51p} 1 {TGRID + 52p} 0
+ {TGRID + 53p} 1 {TGRID + 54p} 0 {TGRID + 55p} 1 {TGRID + 56p} 0 {TGRID + 57p} 1 {TGRID + 58p} 0
+ {TGRID + 59p} 1 {TGRID + 60p} 0 {TGRID + 61p} 1 {TGRID + 62p} 0 {TGRID + 63p} 1 {TGRID + 64p} 0
+ {TGRID + 65p} 1 {TGRID + 66p} 0 {TGRID + 67p} 1 {TGRID + 68p} 0 {TGRID + 69p} 1 {TGRID + 70p} 0
+ {TGRID + 71p} 1 {TGRID + 72p} 0 {TGRID + 73p} 1 {TGRID + 74p} 0 {TGRID + 75p} 1 {TGRID + 76p} 0
+ {TGRID + 77p} 1 {TGRID + 78p} 0 {TGRID + 79p} 1 {TGRID + 80p} 0 {TGRID + 81p} 1 {TGRID + 82p} 0
+ {TGRID + 83p} 1 {TGRID + 84p} 0 {TGRID + 85p} 1 {TGRID + 86p} 0 {TGRID + 87p} 1 {TGRID + 88p} 0
+ {TGRID + 89p} 1 {TGRID + 90p} 0 {TGRID + 91p} 1 {TGRID + 92p} 0 {TGRID + 93p} 1 {TGRID + 94p} 0
+ {TGRID + 95p} 1 {TGRID + 96p} 0 {TGRID + 97p} 1 {TGRID + 98p} 0 {TGRID + 99p} 1 {TGRID + 100p} 0
+ {TREF} 0) r=0
rgrid grid 0 1k

* LOOP LOGIC
* Ports follow the module's order, each vector most significant bit first.
alogic [clk rstn bbpd] [
+ f127 f126 f125 f124 f123 f122 f121 f120
+ f119 f118 f117 f116 f115 f114 f113 f112
+ f111 f110 f109 f108 f107 f106 f105 f104
+ f103 f102 f101 f100 f99 f98 f97 f96
+ f95 f94 f93 f92 f91 f90 f89 f88
+ f87 f86 f85 f84 f83 f82 f81 f80
+ f79 f78 f77 f76 f75 f74 f73 f72
+ f71 f70 f69 f68 f67 f66 f65 f64
+ f63 f62 f61 f60 f59 f58 f57 f56
+ f55 f54 f53 f52 f51 f50 f49 f48
+ f47 f46 f45 f44 f43 f42 f41 f40
+ f39 f38 f37 f36 f35 f34 f33 f32
+ f31 f30 f29 f28 f27 f26 f25 f24
+ f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8
+ f7 f6 f5 f4 f3 f2 f1 f0
+ d1 d0 lockd geard] loop
.model loop d_cosim simulation="ivlng" sim_args=["pecsamp_ctrl_loop.vvp"]

* CONTROL LINES
* Eleven bridges of 12 lines, as in the loop bench's in-lock deck, because
* ngspice 45 died while it read one bridge of 132 lines on continuation lines.
adrive0 [ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 ] [ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 ] driver
adrive1 [ f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 ] [ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 ] driver
adrive2 [ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 ] [ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 ] driver
adrive3 [ f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 ] [ fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 ] driver
adrive4 [ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 ] [ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 ] driver
adrive5 [ f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 ] [ fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 ] driver
adrive6 [ f72 f73 f74 f75 f76 f77 f78 f79 f80 f81 f82 f83 ] [ fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 ] driver
adrive7 [ f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 ] [ fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 ] driver
adrive8 [ f96 f97 f98 f99 f100 f101 f102 f103 f104 f105 f106 f107 ] [ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 ] driver
adrive9 [ f108 f109 f110 f111 f112 f113 f114 f115 f116 f117 f118 f119 ] [ fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 ] driver
adrive10 [ f120 f121 f122 f123 f124 f125 f126 f127 d0 d1 lockd geard ] [ fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 dith0 dith1 lock gear ] driver
amonitor [bbpd] [decision] driver
.model driver dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=20p t_fall=20p

* effective fine code, one step a line at full swing
rcode code 0 1
gfine0 0 code fine0 0 {1 / VDD}
gfine1 0 code fine1 0 {1 / VDD}
gfine2 0 code fine2 0 {1 / VDD}
gfine3 0 code fine3 0 {1 / VDD}
gfine4 0 code fine4 0 {1 / VDD}
gfine5 0 code fine5 0 {1 / VDD}
gfine6 0 code fine6 0 {1 / VDD}
gfine7 0 code fine7 0 {1 / VDD}
gfine8 0 code fine8 0 {1 / VDD}
gfine9 0 code fine9 0 {1 / VDD}
gfine10 0 code fine10 0 {1 / VDD}
gfine11 0 code fine11 0 {1 / VDD}
gfine12 0 code fine12 0 {1 / VDD}
gfine13 0 code fine13 0 {1 / VDD}
gfine14 0 code fine14 0 {1 / VDD}
gfine15 0 code fine15 0 {1 / VDD}
gfine16 0 code fine16 0 {1 / VDD}
gfine17 0 code fine17 0 {1 / VDD}
gfine18 0 code fine18 0 {1 / VDD}
gfine19 0 code fine19 0 {1 / VDD}
gfine20 0 code fine20 0 {1 / VDD}
gfine21 0 code fine21 0 {1 / VDD}
gfine22 0 code fine22 0 {1 / VDD}
gfine23 0 code fine23 0 {1 / VDD}
gfine24 0 code fine24 0 {1 / VDD}
gfine25 0 code fine25 0 {1 / VDD}
gfine26 0 code fine26 0 {1 / VDD}
gfine27 0 code fine27 0 {1 / VDD}
gfine28 0 code fine28 0 {1 / VDD}
gfine29 0 code fine29 0 {1 / VDD}
gfine30 0 code fine30 0 {1 / VDD}
gfine31 0 code fine31 0 {1 / VDD}
gfine32 0 code fine32 0 {1 / VDD}
gfine33 0 code fine33 0 {1 / VDD}
gfine34 0 code fine34 0 {1 / VDD}
gfine35 0 code fine35 0 {1 / VDD}
gfine36 0 code fine36 0 {1 / VDD}
gfine37 0 code fine37 0 {1 / VDD}
gfine38 0 code fine38 0 {1 / VDD}
gfine39 0 code fine39 0 {1 / VDD}
gfine40 0 code fine40 0 {1 / VDD}
gfine41 0 code fine41 0 {1 / VDD}
gfine42 0 code fine42 0 {1 / VDD}
gfine43 0 code fine43 0 {1 / VDD}
gfine44 0 code fine44 0 {1 / VDD}
gfine45 0 code fine45 0 {1 / VDD}
gfine46 0 code fine46 0 {1 / VDD}
gfine47 0 code fine47 0 {1 / VDD}
gfine48 0 code fine48 0 {1 / VDD}
gfine49 0 code fine49 0 {1 / VDD}
gfine50 0 code fine50 0 {1 / VDD}
gfine51 0 code fine51 0 {1 / VDD}
gfine52 0 code fine52 0 {1 / VDD}
gfine53 0 code fine53 0 {1 / VDD}
gfine54 0 code fine54 0 {1 / VDD}
gfine55 0 code fine55 0 {1 / VDD}
gfine56 0 code fine56 0 {1 / VDD}
gfine57 0 code fine57 0 {1 / VDD}
gfine58 0 code fine58 0 {1 / VDD}
gfine59 0 code fine59 0 {1 / VDD}
gfine60 0 code fine60 0 {1 / VDD}
gfine61 0 code fine61 0 {1 / VDD}
gfine62 0 code fine62 0 {1 / VDD}
gfine63 0 code fine63 0 {1 / VDD}
gfine64 0 code fine64 0 {1 / VDD}
gfine65 0 code fine65 0 {1 / VDD}
gfine66 0 code fine66 0 {1 / VDD}
gfine67 0 code fine67 0 {1 / VDD}
gfine68 0 code fine68 0 {1 / VDD}
gfine69 0 code fine69 0 {1 / VDD}
gfine70 0 code fine70 0 {1 / VDD}
gfine71 0 code fine71 0 {1 / VDD}
gfine72 0 code fine72 0 {1 / VDD}
gfine73 0 code fine73 0 {1 / VDD}
gfine74 0 code fine74 0 {1 / VDD}
gfine75 0 code fine75 0 {1 / VDD}
gfine76 0 code fine76 0 {1 / VDD}
gfine77 0 code fine77 0 {1 / VDD}
gfine78 0 code fine78 0 {1 / VDD}
gfine79 0 code fine79 0 {1 / VDD}
gfine80 0 code fine80 0 {1 / VDD}
gfine81 0 code fine81 0 {1 / VDD}
gfine82 0 code fine82 0 {1 / VDD}
gfine83 0 code fine83 0 {1 / VDD}
gfine84 0 code fine84 0 {1 / VDD}
gfine85 0 code fine85 0 {1 / VDD}
gfine86 0 code fine86 0 {1 / VDD}
gfine87 0 code fine87 0 {1 / VDD}
gfine88 0 code fine88 0 {1 / VDD}
gfine89 0 code fine89 0 {1 / VDD}
gfine90 0 code fine90 0 {1 / VDD}
gfine91 0 code fine91 0 {1 / VDD}
gfine92 0 code fine92 0 {1 / VDD}
gfine93 0 code fine93 0 {1 / VDD}
gfine94 0 code fine94 0 {1 / VDD}
gfine95 0 code fine95 0 {1 / VDD}
gfine96 0 code fine96 0 {1 / VDD}
gfine97 0 code fine97 0 {1 / VDD}
gfine98 0 code fine98 0 {1 / VDD}
gfine99 0 code fine99 0 {1 / VDD}
gfine100 0 code fine100 0 {1 / VDD}
gfine101 0 code fine101 0 {1 / VDD}
gfine102 0 code fine102 0 {1 / VDD}
gfine103 0 code fine103 0 {1 / VDD}
gfine104 0 code fine104 0 {1 / VDD}
gfine105 0 code fine105 0 {1 / VDD}
gfine106 0 code fine106 0 {1 / VDD}
gfine107 0 code fine107 0 {1 / VDD}
gfine108 0 code fine108 0 {1 / VDD}
gfine109 0 code fine109 0 {1 / VDD}
gfine110 0 code fine110 0 {1 / VDD}
gfine111 0 code fine111 0 {1 / VDD}
gfine112 0 code fine112 0 {1 / VDD}
gfine113 0 code fine113 0 {1 / VDD}
gfine114 0 code fine114 0 {1 / VDD}
gfine115 0 code fine115 0 {1 / VDD}
gfine116 0 code fine116 0 {1 / VDD}
gfine117 0 code fine117 0 {1 / VDD}
gfine118 0 code fine118 0 {1 / VDD}
gfine119 0 code fine119 0 {1 / VDD}
gfine120 0 code fine120 0 {1 / VDD}
gfine121 0 code fine121 0 {1 / VDD}
gfine122 0 code fine122 0 {1 / VDD}
gfine123 0 code fine123 0 {1 / VDD}
gfine124 0 code fine124 0 {1 / VDD}
gfine125 0 code fine125 0 {1 / VDD}
gfine126 0 code fine126 0 {1 / VDD}
gfine127 0 code fine127 0 {1 / VDD}
gdith0 0 code dith0 0 {KDITH / (KFINE * VDD)}
gdith1 0 code dith1 0 {KDITH / (KFINE * VDD)}
