pecsamp ldo: supply ripple on vreg with the divider running, loop gain, dropout
* benches/ldo.py links the corner's header and the blocks into the run folder
.include ldo_header.inc
.include ldo_blocks.inc

* CODES
* set by benches/ldo.py from the settled trim search, U0 to U5 one code higher
.param SUPPLY=1.8
.param T0=0 T1=0 T2=1 T3=1 T4=1 T5=0
.param U0=1 U1=0 U2=1 U3=1 U4=1 U5=0

* SUPPLY
* Bias and regulator share one supply behind 1 ohm of package and bond wire, with 20 mV at
* 1 MHz on it. The divider's 1.8 V parts stay on a clean supply.
vsup vsups 0 dc {SUPPLY} ac 0 sin({SUPPLY} 0.02 1meg)
rsup vsups vdd 1
vamp vdd vddreg 0
vclean vddc 0 {SUPPLY}
ven enin 0 {SUPPLY}
ren enin en 1k
cwen en 0 5f

xbias vdd 0 en vbn vref bias
xldo vddreg 0 en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo

* TRIM CODE
vt0 t0 0 {SUPPLY*T0}
vt1 t1 0 {SUPPLY*T1}
vt2 t2 0 {SUPPLY*T2}
vt3 t3 0 {SUPPLY*T3}
vt4 t4 0 {SUPPLY*T4}
vt5 t5 0 {SUPPLY*T5}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

* TANK AT 2.4 GHZ
* Opposite sines with the tank's swing, each behind half the tank's parallel resistance
vtp tps 0 sin({SUPPLY} 0.55 2.4g)
vtn tns 0 sin({SUPPLY} -0.55 2.4g)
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
* runs (the divider's operating point is not its running state) and the one-code step at
* 0.6 us. Its vref pin takes the bias's vref through a source that carries the AC test
* signal.
vampac vdd vddac 0
vrefac vrefa vref dc 0 ac 1
xac vddac 0 en vbn vrefa ta0 ta1 ta2 ta3 ta4 ta5 vrega ldo
rla vrega 0 1e12
va0 ta0 0 dc {SUPPLY*T0} pwl(0 {SUPPLY*T0} 0.6u {SUPPLY*T0} 0.60005u {SUPPLY*U0})
va1 ta1 0 dc {SUPPLY*T1} pwl(0 {SUPPLY*T1} 0.6u {SUPPLY*T1} 0.60005u {SUPPLY*U1})
va2 ta2 0 dc {SUPPLY*T2} pwl(0 {SUPPLY*T2} 0.6u {SUPPLY*T2} 0.60005u {SUPPLY*U2})
va3 ta3 0 dc {SUPPLY*T3} pwl(0 {SUPPLY*T3} 0.6u {SUPPLY*T3} 0.60005u {SUPPLY*U3})
va4 ta4 0 dc {SUPPLY*T4} pwl(0 {SUPPLY*T4} 0.6u {SUPPLY*T4} 0.60005u {SUPPLY*U4})
va5 ta5 0 dc {SUPPLY*T5} pwl(0 {SUPPLY*T5} 0.6u {SUPPLY*T5} 0.60005u {SUPPLY*U5})

.control
set num_threads=1
option method=trap klu

* vectors read below
save v(vsups) v(vref) v(vdd) v(vreg) v(d3) v(xdiv3.n1) vamp#branch
save v(vrega) v(vrefa) v(xac.fb) vampac#branch

* OWN CURRENT AND STOPPED LOOP
* The copy carries only its ladder. The loop gain follows from the feedback node's response
* to vref, T = x/(1 - x) with x = fb/vref.
op
set vdd_corner = "$&v(vsups)"
echo "vref_v = $&v(vref)"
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

* RIPPLE RUNS AT THE TRIMMED CODE
* The 32 ps step gives only 13 points a cycle at 2.4 GHz and 39 at 800 MHz. It is kept
* because these runs measure a 1 MHz amplitude and an average current, which moved by under
* 2% against a 16 ps step at every corner, and benches/ldo.py still checks d3 and the ring
* node on every cycle.
* The first run has no ripple on the supply. The ring starts from the operating point, and
* vreg still settles by about 2.5 mV through the fit window at ss, which reads as half a
* millivolt at 1 MHz, so benches/ldo.py fits the difference between the two runs.
alter @vsup[sin] = [ $vdd_corner 0 1e6 ]
tran 32p 1.15u 0 32p
linearize v(vreg) v(vdd)
wrdata quiet.txt v(vreg) v(vdd)
alter @vsup[sin] = [ $vdd_corner 0.02 1e6 ]
tran 32p 1.15u 0 32p

* the divider's two 800 MHz nodes for benches/ldo.py
let ring = v(xdiv3.n1) - v(vreg)/2
wrdata ripple.txt v(d3) ring

* vreg and the supply on the fit's even grid, and the average current and vreg
linearize v(vreg) v(vdd) v(vrega) i(vamp)
wrdata supply.txt v(vreg) v(vdd)
let window = time ge 0.15e-6
let weight = mean(window)
let irun = mean(i(vamp)*window)/weight*1e6
let vrun = mean(v(vreg)*window)/weight
set irun = "$&irun"
set vrun = "$&vrun"
echo "regulator_ua = $&irun"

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

* RUNNING LOOP
* The copy takes the divider's average current in the ripple run as a resistor, at the
* trimmed code. A stopped divider can leave the difference at or below zero. The copy then
* keeps its ladder alone, so that the bench still gets to report the stopped divider.
let iload = $irun - $iown
set iload = "$&iload"
let rrun = 1e12
if iload gt 1
  let rrun = $vrun/(iload*1e-6)
end
set rrun = "$&rrun"
alter rla = $rrun
echo "load_ua = $iload"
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

* SUPPLY RIPPLE ON THE LOADED COPY
* The small-signal answer of the copy under the same load and on the same vref, for 20 mV
* at 1 MHz
alter vrefac ac = 0
alter vsup ac = 1
ac lin 1 1meg 1meg
let ripple_ac_mv = 20*mag(v(vrega))
echo "ripple_ac_mv = $&ripple_ac_mv"
alter vsup ac = 0
alter vrefac ac = 1

* HIGHEST CODE AT THE 1.69 V TROUGH
* Codes downwards from 63 until the DC loop gain reaches 30 dB
alter vsup dc = 1.69
set top = -1
set vtop = 0
set code = 63
while $code ge 0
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
let dropout = 1.69 - $vtop
echo "dropout_v = $&dropout"
echo deck done

.endc
.end
