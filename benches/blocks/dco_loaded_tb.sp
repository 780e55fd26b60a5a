* DCO with outbuf, injbuf and div3 on the tank in place of the estimated loads
.include build/dev/header_tt.spice
.include spice/coil_pi.sp
.include spice/dco_core.sp
.include spice/dco_coarse.sp
.include spice/dco_fine.sp
.include spice/outbuf.sp
.include spice/injbuf.sp
.include spice/div3.sp

* SUPPLIES
vdd vdd 0 {vdd}
vsupref supref 0 {vdd}
ven en 0 {vdd}

* MIRROR REFERENCE
* Stands in for the bias block's diode so the tail mirrors 10 uA/um
iref supref vbn 20u
xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE LINES
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 {vdd}
vflo flo 0 0
vfhi fhi 0 0
vfstep fstep 0 0
* Each fine line sees 2 kOhm, an estimate of its driver's output resistance
rf0 fine0 fhi 2k
rf1 fine1 fhi 2k
rf2 fine2 fhi 2k
rf3 fine3 fhi 2k
rf4 fine4 fhi 2k
rf5 fine5 fhi 2k
rf6 fine6 fhi 2k
rf7 fine7 fhi 2k
rf8 fine8 fhi 2k
rf9 fine9 fhi 2k
rf10 fine10 fhi 2k
rf11 fine11 fhi 2k
rf12 fine12 fhi 2k
rf13 fine13 fhi 2k
rf14 fine14 fhi 2k
rf15 fine15 fhi 2k
rf16 fine16 fhi 2k
rf17 fine17 fhi 2k
rf18 fine18 fhi 2k
rf19 fine19 fhi 2k
rf20 fine20 fhi 2k
rf21 fine21 fhi 2k
rf22 fine22 fhi 2k
rf23 fine23 fhi 2k
rf24 fine24 fhi 2k
rf25 fine25 fhi 2k
rf26 fine26 fhi 2k
rf27 fine27 fhi 2k
rf28 fine28 fhi 2k
rf29 fine29 fhi 2k
rf30 fine30 fhi 2k
rf31 fine31 fhi 2k
rf32 fine32 fhi 2k
rf33 fine33 fhi 2k
rf34 fine34 fhi 2k
rf35 fine35 fhi 2k
rf36 fine36 fhi 2k
rf37 fine37 fhi 2k
rf38 fine38 fhi 2k
rf39 fine39 fhi 2k
rf40 fine40 fhi 2k
rf41 fine41 fhi 2k
rf42 fine42 fhi 2k
rf43 fine43 fhi 2k
rf44 fine44 fhi 2k
rf45 fine45 fhi 2k
rf46 fine46 fhi 2k
rf47 fine47 fhi 2k
rf48 fine48 fhi 2k
rf49 fine49 fhi 2k
rf50 fine50 fhi 2k
rf51 fine51 fhi 2k
rf52 fine52 fhi 2k
rf53 fine53 fhi 2k
rf54 fine54 fhi 2k
rf55 fine55 fhi 2k
rf56 fine56 fhi 2k
rf57 fine57 fhi 2k
rf58 fine58 fhi 2k
rf59 fine59 fhi 2k
rf60 fine60 fhi 2k
rf61 fine61 fhi 2k
rf62 fine62 fhi 2k
rf63 fine63 fhi 2k
rf64 fine64 fstep 2k
rf65 fine65 fstep 2k
rf66 fine66 fstep 2k
rf67 fine67 fstep 2k
rf68 fine68 fstep 2k
rf69 fine69 fstep 2k
rf70 fine70 fstep 2k
rf71 fine71 fstep 2k
rf72 fine72 fstep 2k
rf73 fine73 fstep 2k
rf74 fine74 fstep 2k
rf75 fine75 fstep 2k
rf76 fine76 fstep 2k
rf77 fine77 fstep 2k
rf78 fine78 fstep 2k
rf79 fine79 fstep 2k
rf80 fine80 flo 2k
rf81 fine81 flo 2k
rf82 fine82 flo 2k
rf83 fine83 flo 2k
rf84 fine84 flo 2k
rf85 fine85 flo 2k
rf86 fine86 flo 2k
rf87 fine87 flo 2k
rf88 fine88 flo 2k
rf89 fine89 flo 2k
rf90 fine90 flo 2k
rf91 fine91 flo 2k
rf92 fine92 flo 2k
rf93 fine93 flo 2k
rf94 fine94 flo 2k
rf95 fine95 flo 2k
rf96 fine96 flo 2k
rf97 fine97 flo 2k
rf98 fine98 flo 2k
rf99 fine99 flo 2k
rf100 fine100 flo 2k
rf101 fine101 flo 2k
rf102 fine102 flo 2k
rf103 fine103 flo 2k
rf104 fine104 flo 2k
rf105 fine105 flo 2k
rf106 fine106 flo 2k
rf107 fine107 flo 2k
rf108 fine108 flo 2k
rf109 fine109 flo 2k
rf110 fine110 flo 2k
rf111 fine111 flo 2k
rf112 fine112 flo 2k
rf113 fine113 flo 2k
rf114 fine114 flo 2k
rf115 fine115 flo 2k
rf116 fine116 flo 2k
rf117 fine117 flo 2k
rf118 fine118 flo 2k
rf119 fine119 flo 2k
rf120 fine120 flo 2k
rf121 fine121 flo 2k
rf122 fine122 flo 2k
rf123 fine123 flo 2k
rf124 fine124 flo 2k
rf125 fine125 flo 2k
rf126 fine126 flo 2k
rf127 fine127 flo 2k
* Dither units held one low and one high, so fine 0 to 128 spans exactly 128 units
rd0 dith0 0 2k
rd1 dith1 vdd 2k

* TANK
xcoil tp tn vdd coil_pi
xcore vdd 0 en vbn tp tn dco_core
xcoarse tp tn band0 band1 band2 band3 band4 vdd 0 dco_coarse
xfine tp tn
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ dith0 dith1 vdd 0 dco_fine

* BUFFERS
* vreg stands in for the regulator, with its output capacitor behind a small source resistance
vregs regs 0 1.2
rregs regs vreg 5
creg vreg 0 100p
vmout vdd vdd_out 0
xout vdd_out 0 vbn tp tn clk_out outbuf
cload clk_out 0 150f
xinj vreg 0 tp tn inj injbuf
vmdiv vdd vdd_div 0
xdiv vreg vdd_div 0 inj d3 div3
* tspc_div4 clock input, estimated
cwd3 d3 0 5f

* START-UP KICK
.ic v(tp)={vdd+0.0005} v(tn)={vdd-0.0005}

.control
set num_threads=1
option method=trap
alter vb4 dc = 1.8
alter vfhi dc = 1.8
tran 8p 65n 0 8p
let vd = v(tp)-v(tn)
let ta = -1
let tb = -1
let tc = -1
meas tran ta when vd=0 rise=1 td=15n
meas tran tb when vd=0 rise=101 td=15n
meas tran vmax max vd from=$&ta to=$&tb
meas tran vmin min vd from=$&ta to=$&tb
meas tran iall avg i(vdd) from=$&ta to=$&tb
meas tran iout avg i(vmout) from=$&ta to=$&tb
meas tran idiv avg i(vmdiv) from=$&ta to=$&tb
meas tran tc when v(d3)=0.9 rise=10 td=15n
meas tran td when v(d3)=0.9 rise=40 td=15n
let f = 100/(tb-ta)/1e9
let amp = (vmax-vmin)/2
let idco = (-iall-iout-idiv)*1e3
let fd3 = 30/(td-tc)/1e6
echo "band 16 fine 64 f_GHz $&f amp_V $&amp idco_mA $&idco d3_MHz $&fd3"
if ta < 0 or tb < 0 or tc < 0
  echo "ERROR: a measure failed"
end
rusage trantime
.endc
.end
