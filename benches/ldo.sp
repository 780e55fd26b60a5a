pecsamp ldo: supply ripple on vreg with the divider running, loop gain, trim law

* SUPPLY
* Bias and regulator share one supply behind 1 ohm of package and bond wire. The ripple is
* switched on for the last run only. The divider's 1.8 V parts stay on a clean supply.
vsup vsups 0 dc {vdd} sin({vdd} 0 1meg)
rsup vsups vdd 1
vamp vdd vddreg 0
vclean vddc 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
cwen en 0 5f

xbias vdd 0 en vbn vref bias
xldo vddreg 0 en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo

* TRIM CODE
* Code 4 for 80 ns, then every fourth code from 12 to 52 for 55 ns each
vt0 t0 0 dc {vdd*0} pwl(0 {vdd*0})
vt1 t1 0 dc {vdd*0} pwl(0 {vdd*0})
vt2 t2 0 dc {vdd*1} pwl(0 {vdd*1} 135n {vdd*1} 135.05n {vdd*0} 190n {vdd*0} 190.05n {vdd*1} 245n {vdd*1} 245.05n {vdd*0} 300n {vdd*0} 300.05n {vdd*1} 355n {vdd*1} 355.05n {vdd*0} 410n {vdd*0} 410.05n {vdd*1} 465n {vdd*1} 465.05n {vdd*0} 520n {vdd*0} 520.05n {vdd*1} 575n {vdd*1} 575.05n {vdd*0} 630n {vdd*0} 630.05n {vdd*1})
vt3 t3 0 dc {vdd*0} pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 135n {vdd*1} 135.05n {vdd*0} 245n {vdd*0} 245.05n {vdd*1} 355n {vdd*1} 355.05n {vdd*0} 465n {vdd*0} 465.05n {vdd*1} 575n {vdd*1} 575.05n {vdd*0})
vt4 t4 0 dc {vdd*0} pwl(0 {vdd*0} 135n {vdd*0} 135.05n {vdd*1} 355n {vdd*1} 355.05n {vdd*0} 575n {vdd*0} 575.05n {vdd*1})
vt5 t5 0 dc {vdd*0} pwl(0 {vdd*0} 355n {vdd*0} 355.05n {vdd*1})
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

* TANK AT 2.4 GHZ
* Opposite sines with the tank's swing, each behind half the tank's parallel resistance
vtp tps 0 sin({vdd} 0.55 2.4g)
vtn tns 0 sin({vdd} -0.55 2.4g)
rtp tps tp 140
rtn tns tn 140

* DIVIDER
xinj vreg 0 tp tn inj injbuf
cwinj inj 0 2f
xdiv3 vreg vddc 0 inj d3 div3
xdiv4 vddc 0 d3 ph0 ph1 0 tspc_div4
cwph0 ph0 0 5f
cwph1 ph1 0 5f

* SMALL-SIGNAL COPY
* A second regulator on the same bias and rippled supply, loaded by a resistor, for the AC
* runs (the divider's operating point is not its running state) and the one-code step. Its
* vref pin is driven by a source set to the bias's vref, which carries the AC test signal.
vampac vdd vddac 0
vrefac vrefa 0 dc 0.6 ac 1
xac vddac 0 en vbn vrefa ta0 ta1 ta2 ta3 ta4 ta5 vrega ldo
rla vrega 0 1e12
va0 ta0 0 dc 0 pwl(0 0)
va1 ta1 0 dc 0 pwl(0 0)
va2 ta2 0 dc 0 pwl(0 0)
va3 ta3 0 dc 0 pwl(0 0)
va4 ta4 0 dc 0 pwl(0 0)
va5 ta5 0 dc 0 pwl(0 0)

.control
set num_threads=1
option method=trap klu

* vectors read below
save v(vsups) v(vref) v(vdd) v(vreg) v(d3) v(xdiv3.n1) vamp#branch
save v(vrega) v(vrefa) v(xac.fb) vampac#branch

* BIAS POINT
op
set vdd_corner = "$&v(vsups)"
set vref_bias = "$&v(vref)"
alter vrefac dc = $vref_bias
echo "vref_v = $vref_bias"

* TRIM SWEEP UNDER THE RUNNING DIVIDER
* A code divides by three when both d3 and the ring node run at exactly 800 MHz over
* each half of 16 cycles in the last 22 ns of its segment. The ring node is checked too,
* because the restorer can hide a ring running at 1.6 GHz. The 16 ps step gives 78 points a
* cycle of these 800 MHz nodes and 26 of the injection.
tran 16p 685n 0 16p
let vhalf = $vdd_corner/2
let ring = v(xdiv3.n1) - v(vreg)/2
set index = 0
set best_first = 0
set best_last = -1
set run_first = -1
set low_working = -1
foreach code 4 12 16 20 24 28 32 36 40 44 48 52
  let stop = 80e-9 + $index*55e-9
  let from = stop - 22e-9
  meas tran vmean avg v(vreg) from=$&from to=$&stop
  meas tran iseg avg i(vamp) from=$&from to=$&stop
  let iseg = iseg*1e6
  let d1 = -1
  let d9 = -1
  let d17 = -1
  let r1 = -1
  let r9 = -1
  let r17 = -1
  meas tran d1 when v(d3)=$&vhalf rise=1 from=$&from
  meas tran d9 when v(d3)=$&vhalf rise=9 from=$&from
  meas tran d17 when v(d3)=$&vhalf rise=17 from=$&from
  meas tran r1 when ring=0 rise=1 from=$&from
  meas tran r9 when ring=0 rise=9 from=$&from
  meas tran r17 when ring=0 rise=17 from=$&from
  let locked = 0
  if d17 gt 0 & d17 le stop & r17 gt 0 & r17 le stop
    let e1 = abs((d9 - d1)*1e8 - 1)
    let e2 = abs((d17 - d9)*1e8 - 1)
    let e3 = abs((r9 - r1)*1e8 - 1)
    let e4 = abs((r17 - r9)*1e8 - 1)
    if e1 lt 3e-3 & e2 lt 3e-3 & e3 lt 3e-3 & e4 lt 3e-3
      let locked = 1
    end
  end
  if d9 gt 0 & $low_working lt 0
    set low_working = $code
  end
  if locked = 1
    if $run_first lt 0
      set run_first = $code
    end
    if $code - $run_first gt $best_last - $best_first
      set best_first = $run_first
      set best_last = $code
    end
    echo "# trim $code: vreg $&vmean V, regulator $&iseg uA, divides by three"
  else
    set run_first = -1
    echo "# trim $code: vreg $&vmean V, regulator $&iseg uA, not locked"
  end
  set vreg_$code = "$&vmean"
  set iseg_$code = "$&iseg"
  let next = $index + 1
  set index = "$&next"
end
let law = ($vreg_52 - $vreg_4)/48*1000
echo "step_mv = $&law"
echo "low_code = $low_working"
if $best_last lt 0
  echo "# no trim code divides 2.4 GHz by three"
  quit 1
end

* The trimmed code is the middle of the longest run of locked codes, rounded down.
let centre = floor(($best_first + $best_last)/2)
set centre = "$&centre"
echo "plateau_low = $best_first"
echo "plateau_high = $best_last"
echo "trim_code = $centre"
let margin_low = $centre - $low_working
echo "low_margin_codes = $&margin_low"

* TRIMMED CODE ON BOTH REGULATORS
* ngspice does not expand a variable inside a device name, so every source is altered by name.
foreach bit_index 0 1 2 3 4 5
  let level = $vdd_corner*(floor($centre/2^$bit_index) - 2*floor($centre/2^($bit_index + 1)))
  set bit$bit_index = "$&level"
end
alter vt0 dc = $bit0
alter @vt0[pwl] = [ 0 $bit0 1 $bit0 ]
alter vt1 dc = $bit1
alter @vt1[pwl] = [ 0 $bit1 1 $bit1 ]
alter vt2 dc = $bit2
alter @vt2[pwl] = [ 0 $bit2 1 $bit2 ]
alter vt3 dc = $bit3
alter @vt3[pwl] = [ 0 $bit3 1 $bit3 ]
alter vt4 dc = $bit4
alter @vt4[pwl] = [ 0 $bit4 1 $bit4 ]
alter vt5 dc = $bit5
alter @vt5[pwl] = [ 0 $bit5 1 $bit5 ]
alter va0 dc = $bit0
alter va1 dc = $bit1
alter va2 dc = $bit2
alter va3 dc = $bit3
alter va4 dc = $bit4
alter va5 dc = $bit5

* OWN CURRENT AND STOPPED LOOP
* The copy carries only its ladder. The loop gain follows from the feedback node's response
* to vref, T = x/(1 - x) with x = fb/vref.
op
let iown = i(vampac)*1e6
set iown = "$&iown"
echo "own_ua = $iown"
ac dec 20 10 1g
let x = v(xac.fb)/v(vrefa)
let loop = x/(1 - x)
let loopdb = db(loop)
let loopph = 180*cph(loop)/pi
meas ac loop_gain_db_stopped find loopdb at=100
meas ac fc_stopped when loopdb=0
meas ac ph_stopped find loopph when loopdb=0
let pm_deg_stopped = 180 + ph_stopped
let crossover_mhz_stopped = fc_stopped/1e6
echo "pm_deg_stopped = $&pm_deg_stopped"
echo "crossover_mhz_stopped = $&crossover_mhz_stopped"

* RIPPLE RUN AT THE TRIMMED CODE
* 20 mV at 1 MHz on the shared supply. The copy, still without a load, steps up one code
* at 0.6 us. The 32 ps step gives only 13 points a cycle at 2.4 GHz and 39 at 800 MHz. It is
* kept because this run measures a 1 MHz amplitude and an average current, which moved by
* under 2% against a 16 ps step at every corner, and d3 is still checked below.
foreach bit_index 0 1 2 3 4 5
  let level = $vdd_corner*(floor($centre/2^$bit_index) - 2*floor($centre/2^($bit_index + 1)))
  set bit$bit_index = "$&level"
end
foreach bit_index 0 1 2 3 4 5
  let level = $vdd_corner*(floor(($centre + 1)/2^$bit_index) - 2*floor(($centre + 1)/2^($bit_index + 1)))
  set up$bit_index = "$&level"
end
alter va0 dc = $bit0
alter @va0[pwl] = [ 0 $bit0 0.6e-6 $bit0 0.60005e-6 $up0 ]
alter va1 dc = $bit1
alter @va1[pwl] = [ 0 $bit1 0.6e-6 $bit1 0.60005e-6 $up1 ]
alter va2 dc = $bit2
alter @va2[pwl] = [ 0 $bit2 0.6e-6 $bit2 0.60005e-6 $up2 ]
alter va3 dc = $bit3
alter @va3[pwl] = [ 0 $bit3 0.6e-6 $bit3 0.60005e-6 $up3 ]
alter va4 dc = $bit4
alter @va4[pwl] = [ 0 $bit4 0.6e-6 $bit4 0.60005e-6 $up4 ]
alter va5 dc = $bit5
alter @va5[pwl] = [ 0 $bit5 0.6e-6 $bit5 0.60005e-6 $up5 ]
alter @vsup[sin] = [ $vdd_corner 0.02 1e6 ]
tran 32p 1.15u 0 32p

* the 1 MHz component over the last whole microsecond
* A least-squares fit of offset, slope, sine and cosine, because vreg still drifts by about
* 2 mV while the bias settles, and a plain Fourier sum would read part of that drift as ripple.
linearize v(vreg) v(vdd) v(vrega) i(vamp) v(d3)
let window = time ge 0.15e-6
let weight = mean(window)
let ramp = (time - 0.65e-6)/1e-6
let sine = sin(2*pi*1e6*time)
let cosine = cos(2*pi*1e6*time)
let r10 = mean(ramp*window)/weight
let e1 = ramp - r10
let r20 = mean(sine*window)/weight
let r21 = mean(sine*e1*window)/mean(e1*e1*window)
let e2 = sine - r20 - r21*e1
let r30 = mean(cosine*window)/weight
let r31 = mean(cosine*e1*window)/mean(e1*e1*window)
let r32 = mean(cosine*e2*window)/mean(e2*e2*window)
let e3 = cosine - r30 - r31*e1 - r32*e2
let a2 = mean(v(vreg)*e2*window)/mean(e2*e2*window)
let a3 = mean(v(vreg)*e3*window)/mean(e3*e3*window)
let ripple_mv = sqrt((a2 - a3*r32)^2 + a3^2)*1000
let a2 = mean(v(vdd)*e2*window)/mean(e2*e2*window)
let a3 = mean(v(vdd)*e3*window)/mean(e3*e3*window)
let supply_ripple_mv = sqrt((a2 - a3*r32)^2 + a3^2)*1000
let irun = mean(i(vamp)*window)/weight*1e6
let vrun = mean(v(vreg)*window)/weight
set irun = "$&irun"
set vrun = "$&vrun"
echo "ripple_mv = $&ripple_mv"
echo "supply_ripple_mv = $&supply_ripple_mv"
echo "regulator_ua = $&irun"

* the divider must still divide by three through the ripple run
let vhalf = $vdd_corner/2
let d1 = -1
let d781 = -1
meas tran d1 when v(d3)=$&vhalf rise=1 from=0.15e-6
meas tran d781 when v(d3)=$&vhalf rise=781 from=0.15e-6
let ripple_run_divides = 0
if d781 gt 0
  if abs((d781 - d1)/780*0.8e9 - 1) lt 1e-3
    let ripple_run_divides = 1
  end
end
echo "ripple_run_divides = $&ripple_run_divides"

* one-code step on the copy, settled within 1 mV of its final value
let early = time ge 0.45e-6 & time lt 0.6e-6
let late = time ge 1.05e-6
let before = mean(v(vrega)*early)/mean(early)
let after = mean(v(vrega)*late)/mean(late)
let code_step_mv = (after - before)*1000
let away = abs(v(vrega) - after) gt 1e-3 & time ge 0.6e-6
let last_away = vecmax(away*time)
if last_away lt 0.6e-6
  let last_away = 0.6e-6
end
let settle_us = (last_away - 0.6e-6)*1e6
echo "code_step_mv = $&code_step_mv"
echo "settle_us = $&settle_us"
alter @vsup[sin] = [ $vdd_corner 0 1e6 ]

* RUNNING LOAD
* The copy takes the divider's average current in the ripple run as a resistor from here on.
let iload = $irun - $iown
set iload = "$&iload"
let rrun = $vrun/(iload*1e-6)
set rrun = "$&rrun"
alter rla = $rrun
echo "load_ua = $iload"

* TRIM LAW UNDER THE RUNNING LOAD
* Every eighth code on the copy, loaded as above
foreach code 0 8 16 24 32 40 48 56 63
  foreach bit_index 0 1 2 3 4 5
    let level = $vdd_corner*(floor($code/2^$bit_index) - 2*floor($code/2^($bit_index + 1)))
    set bit$bit_index = "$&level"
  end
  alter va0 dc = $bit0
  alter va1 dc = $bit1
  alter va2 dc = $bit2
  alter va3 dc = $bit3
  alter va4 dc = $bit4
  alter va5 dc = $bit5
  op
  echo "# law $code: vreg $&v(vrega) V"
  set law_$code = "$&v(vrega)"
end
let law = ($law_63 - $law_0)/63*1000
echo "law_step_mv = $&law"
echo "law_code0_v = $law_0"
echo "law_code63_v = $law_63"

* RUNNING LOOP
* AC about the operating point with the running divider's average current as a resistor
foreach bit_index 0 1 2 3 4 5
  let level = $vdd_corner*(floor($centre/2^$bit_index) - 2*floor($centre/2^($bit_index + 1)))
  set bit$bit_index = "$&level"
end
alter va0 dc = $bit0
alter va1 dc = $bit1
alter va2 dc = $bit2
alter va3 dc = $bit3
alter va4 dc = $bit4
alter va5 dc = $bit5
ac dec 20 10 1g
let x = v(xac.fb)/v(vrefa)
let loop = x/(1 - x)
let loopdb = db(loop)
let loopph = 180*cph(loop)/pi
meas ac loop_gain_db_running find loopdb at=100
meas ac fc_running when loopdb=0
meas ac ph_running find loopph when loopdb=0
let pm_deg_running = 180 + ph_running
let crossover_mhz_running = fc_running/1e6
echo "pm_deg_running = $&pm_deg_running"
echo "crossover_mhz_running = $&crossover_mhz_running"

* HIGHEST CODE AT THE 1.69 V TROUGH
* Codes downwards from 63 until the DC loop gain reaches 30 dB
alter vsup dc = 1.69
set top = -1
set vtop = 0
set code = 63
while $code ge $centre
  foreach bit_index 0 1 2 3 4 5
    let level = $vdd_corner*(floor($code/2^$bit_index) - 2*floor($code/2^($bit_index + 1)))
    set bit$bit_index = "$&level"
  end
  alter va0 dc = $bit0
  alter va1 dc = $bit1
  alter va2 dc = $bit2
  alter va3 dc = $bit3
  alter va4 dc = $bit4
  alter va5 dc = $bit5
  op
  set vtry = "$&v(vrega)"
  ac lin 1 100 100
  let x = v(xac.fb)/v(vrefa)
  let gain = db(x/(1 - x))
  if gain ge 30
    set top = $code
    set vtop = $vtry
    break
  end
  let next = $code - 1
  set code = "$&next"
end
echo "top_code_169 = $top"
let headroom = $top - $centre
echo "top_margin_codes = $&headroom"
let dropout = 1.69 - $vtop
echo "dropout_v = $&dropout"
alter vsup dc = $vdd_corner

.endc
.end
