pecsamp bias: reference against supply and temperature, saturation margins, start-up

* SUPPLY AND ENABLE
vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})
ven enin 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ren enin en 1k
cwen en 0 5f

xbias vdd 0 en vbn vref bias

* LOADS
* DCO tail gate (W = 500 um, L = 1 um) on vbn, regulator input pair gate on vref
ctail vbn 0 4p
cpair vref 0 20f

* MIRROR CHECK
xmirror dm vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmirror dm 0 0.6

* TEMPERATURE SENSE
* Reads the corner's own temperature, so the deck can return to it after the end runs.
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
set num_threads=1

* CORNER OPERATING POINT
op
set tcorner = "$&v(tsense)"
set vcorner = "$&v(vdd)"
let imirror = -i(vmirror)*1e6
let idd = -i(vdd)*1e6
echo "vbn_v = $&v(vbn)"
echo "vref_v = $&v(vref)"
echo "mirror_ua = $&imirror"
echo "idd_ua = $&idd"

* LINE SENSITIVITY
foreach supply 1.71 1.80 1.89
  alter vdd dc = $supply
  alter ven dc = $supply
  op
  set vref_$supply = "$&v(vref)"
end
let line = ($vref_1.89 - $vref_1.71)/0.18*1000
echo "vref_171_v = $vref_1.71"
echo "vref_180_v = $vref_1.80"
echo "vref_189_v = $vref_1.89"
echo "vref_line_mv_per_v = $&line"

* SATURATION MARGINS AT 1.71 V
* Vds - Vdsat of every core device at the corner's temperature and at both ends
alter vdd dc = 1.71
alter ven dc = 1.71
set index = 0
foreach t $tcorner -40 125
  option temp = $t
  op
  let mn1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let mn2 = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
  let mp1 = abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mp2 = abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mw2 = @m.xbias.xmw2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmw2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pw2 = abs(@m.xbias.xpw2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpw2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pw3 = abs(@m.xbias.xpw3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpw3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  compose margins values $&mn1 $&mn2 $&mp1 $&mp2 $&mw2 $&pw2 $&pw3
  let low = vecmin(margins)
  echo "# $t C: mn1 $&mn1  mn2 $&mn2  mp1 $&mp1  mp2 $&mp2  mw2 $&mw2  pw2 $&pw2  pw3 $&pw3"
  if $index = 0
    echo "sat_mn1_v = $&mn1"
    echo "sat_mn2_v = $&mn2"
    echo "sat_mp1_v = $&mp1"
    echo "sat_mp2_v = $&mp2"
    echo "sat_mw2_v = $&mw2"
    echo "sat_pw2_v = $&pw2"
    echo "sat_pw3_v = $&pw3"
    echo "sat_corner_min_v = $&low"
  end
  if $index = 1
    echo "sat_cold_min_v = $&low"
  end
  if $index = 2
    echo "sat_hot_min_v = $&low"
  end
  set low_$index = "$&low"
  let next = $index + 1
  set index = "$&next"
end
compose lows values $low_0 $low_1 $low_2
let worst = vecmin(lows)
echo "sat_margin_min_v = $&worst"

* TEMPERATURE LAW AT THE CORNER SUPPLY
alter vdd dc = $vcorner
alter ven dc = $vcorner
foreach t -40 27 125
  option temp = $t
  op
  set vref_at_$t = "$&v(vref)"
  let imirror = -i(vmirror)*1e6
  set mirror_at_$t = "$&imirror"
end
let slope = ($vref_at_125 - $vref_at_-40)/165/$vref_at_27*1e6
echo "vref_cold_v = $vref_at_-40"
echo "vref_hot_v = $vref_at_125"
echo "vref_tc_ppm_per_k = $&slope"
echo "mirror_cold_ua = $mirror_at_-40"
echo "mirror_hot_ua = $mirror_at_125"

* SUPPLY RIPPLE ON VREF
option temp = $tcorner
alter vdd ac = 1
ac dec 10 1k 100meg
let rejection = db(v(vref))
meas ac vref_ripple_1meg_db find rejection at=1meg

* START-UP FROM ENABLE AND FROM A SUPPLY RAMP
alter vdd ac = 0
alter @ven[pwl] = [ 0 0 1u 0 1.1u $vcorner ]
tran 5n 40u
let target = 0.9*v(vbn)[length(v(vbn)) - 1]
meas tran t_en when v(en)=0.9 rise=1
meas tran t_vbn when v(vbn)=target rise=1
let start = (t_vbn - t_en)*1e6
echo "start_en_us = $&start"
let target = 0.9*v(vref)[length(v(vref)) - 1]
meas tran t_vref when v(vref)=target rise=1
let start = (t_vref - t_en)*1e6
echo "start_vref_en_us = $&start"
* within half a percent, under one trim step of vreg
let target = 0.995*v(vref)[length(v(vref)) - 1]
meas tran t_vref_settled when v(vref)=target rise=1
let start = (t_vref_settled - t_en)*1e6
echo "start_vref_settled_us = $&start"

alter @vdd[pwl] = [ 0 0 10u $vcorner ]
alter @ven[pwl] = [ 0 0 10u $vcorner ]
tran 10n 20u
let target = 0.9*v(vbn)[length(v(vbn)) - 1]
meas tran t_ramp when v(vbn)=target rise=1
let start = t_ramp*1e6
echo "start_ramp_us = $&start"

* OWN CPU TIME
* This build's rusage gives elapsed time only, so the simulator's user and system time are
* read from its /proc entry by a child that it starts.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
