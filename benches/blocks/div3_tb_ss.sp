div3 and injbuf block testbench, ss
.include build/dev/header_ss.spice
.include benches/blocks/div3_dut.inc
.options method=trap

.control
set num_threads=1
set ftarget = 2.4e9

* FREE-RUNNING RATE AGAINST VREG
* The tank sine is off, so inj rests at the injbuf trip point and the ring runs alone.
alterparam amp=0
set vprev = 0
set fprev = 0
set vhigh = 0
foreach v 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alterparam vr=$v
  reset
  tran 8p 60n 0 8p
  let ta = -1
  let tb = -1
  meas tran ta when v(d3)=0.9 rise=1 td=20n
  meas tran tb when v(d3)=0.9 rise=9 td=20n
  let f0 = 0
  if ta > 0 & tb > ta
    let f0 = 8/(tb - ta)
  end
  meas tran ireg avg i(vsup) from=20n to=60n
  let ireg = -ireg
  let f3 = 3*f0
  echo "FREE vreg $v V  f0 $&f0 Hz  3*f0 $&f3 Hz  ivreg $&ireg A"
  if $fprev*3 < $ftarget & f3 >= $ftarget & $vhigh = 0
    set vhigh = "$v"
    set fhigh = "$&f0"
    set vlow = "$vprev"
    set flow = "$fprev"
  end
  set vprev = "$v"
  set fprev = "$&f0"
  destroy all
end
if $vhigh = 0
  echo "FAIL 3*f0 never reaches $ftarget Hz between 0.9 and 1.6 V"
  quit
end

* VREG FOR 3*F0 AT 2.4 GHZ
* Interpolate between the bracketing points, then refine twice by the secant rule.
let vn = $vlow + ($vhigh - $vlow)*($ftarget/3 - $flow)/($fhigh - $flow)
set vx = "$&vn"
set va = "$vhigh"
set fa = "$fhigh"
repeat 2
  alterparam vr=$vx
  reset
  tran 8p 50n 0 8p
  let ta = -1
  let tb = -1
  meas tran ta when v(d3)=0.9 rise=1 td=20n
  meas tran tb when v(d3)=0.9 rise=9 td=20n
  if ta < 0 | tb <= ta
    echo "FAIL no oscillation at vreg $vx V"
    quit
  end
  let fc = 8/(tb - ta)
  let vn = $vx + ($ftarget/3 - fc)*($va - $vx)/($fa - fc)
  set va = "$vx"
  set fa = "$&fc"
  set vx = "$&vn"
  destroy all
end
let f3 = 3*$fa
echo "RESULT vreg_3f0 $vx V  (3*f0 $&f3 Hz at $va V)"

* LOCK EDGE SEARCHES
* Six searches share one lock test. Searches 0 and 1 find the lowest and highest
* locked input at vreg_3f0. Searches 2 and 3 find the lowest and highest vreg that
* lock 2.4 GHz, as the trim search does, and searches 4 and 5 repeat 0 and 1 at the
* middle of that vreg plateau. Each search steps outward from a locked point until
* a run fails, then bisects, so a locked island beyond the first failure is ignored.
* Searches 0 and 4 test their starting point first.
* A run is locked when two windows of ten d3 periods, after 24 ns, each match
* 3/fin within 0.1%.
alterparam amp=0.4
set search = 0
set phase = 0
set count = 0
set good = $ftarget
set vrun = $vx
set frun = $ftarget
set tests = 0
while $search < 6

  * next point
  if $search = 2 | $search = 3
    let dir = 2*$search - 5
    if $phase = 0
      let x = $good + dir*0.025
    else
      let x = ($good + $bad)/2
    end
    set vrun = "$&x"
    set xval = "$&x"
  else
    let dir = 2*$search - 1
    if $search > 3
      let dir = 2*$search - 9
    end
    if $phase = 0
      let x = $good*(1 + dir*0.05)
      if $count = 0 & ($search = 0 | $search = 4)
        let x = $good
      end
    else
      let x = ($good + $bad)/2
    end
    set frun = "$&x"
    set xval = "$&x"
  end

  * lock test
  let period = 3/$frun
  let tstop = 24e-9 + 21*period
  let tstep = 1/(50*$frun)
  set period = "$&period"
  set tstop = "$&tstop"
  set tstep = "$&tstep"
  alterparam vr=$vrun
  alterparam fin=$frun
  reset
  tran $tstep $tstop 0 $tstep
  if $tests = 0
    rusage trantime
  end
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(d3)=0.9 rise=1 td=24n
  if ta > 0
    let tdb = ta + 9.5*$period
    meas tran tb when v(d3)=0.9 rise=1 td=$&tdb
    if tb > 0
      let tdc = tb + 9.5*$period
      meas tran tc when v(d3)=0.9 rise=1 td=$&tdc
    end
  end
  let locked = 0
  let e1 = 1
  let e2 = 1
  if ta > 0 & tb > 0 & tc > 0
    let e1 = (tb - ta)/(10*$period) - 1
    let e2 = (tc - tb)/(10*$period) - 1
    if abs(e1) < 1e-3 & abs(e2) < 1e-3
      let locked = 1
    end
  end
  echo "LOCK search $search  vreg $vrun V  fin $frun Hz  errors $&e1 $&e2  locked $&locked"
  set locked = "$&locked"
  let n = $tests + 1
  set tests = "$&n"
  destroy all

  * step outward until a failure, then bisect four times
  set finish = 0
  if $locked = 0 & $phase = 0 & $count = 0 & ($search = 0 | $search = 4)
    echo "FAIL search $search  no lock at the starting point"
    set bad = "$xval"
    set good = none
    set finish = 1
    set phase = 2
  end
  if $phase = 0
    if $locked = 1
      set good = "$xval"
      let n = $count + 1
      set count = "$&n"
      if $count >= 10
        echo "OPEN search $search still locked after 10 steps"
        set bad = open
        set finish = 1
      end
    else
      set bad = "$xval"
      set phase = 1
      set count = -1
    end
  end
  if $phase = 1
    if $locked = 1
      set good = "$xval"
    else
      set bad = "$xval"
    end
    let n = $count + 1
    set count = "$&n"
    if $count >= 4
      set finish = 1
    end
  end

  * record and start the next search
  if $finish = 1
    echo "EDGE search $search  last locked $good  first failed $bad"
    if $search = 0
      set flow_x = "$good"
    end
    if $search = 1
      set fhigh_x = "$good"
    end
    if $search = 2
      set vlo = "$good"
    end
    if $search = 3
      set vhi = "$good"
      let vm = ($vlo + $vhi)/2
      set vm = "$&vm"
    end
    if $search = 4
      set flow_m = "$good"
    end
    if $search = 5
      set fhigh_m = "$good"
    end
    let n = $search + 1
    set search = "$&n"
    set phase = 0
    set count = 0
    set frun = $ftarget
    set good = $ftarget
    if $search < 2
      set vrun = $vx
    end
    if $search = 2 | $search = 3
      set good = $vx
    end
    if $search > 3
      set vrun = $vm
    end
  end
end
let r1 = $flow_x/$ftarget - 1
let r2 = $fhigh_x/$ftarget - 1
echo "RESULT lock_at_vreg_3f0 $flow_x to $fhigh_x Hz  ($&r1 $&r2)"
echo "RESULT vreg_plateau_2p4 $vlo to $vhi V  middle $vm V"
let r1 = $flow_m/$ftarget - 1
let r2 = $fhigh_m/$ftarget - 1
echo "RESULT lock_at_vreg_middle $flow_m to $fhigh_m Hz  ($&r1 $&r2)"

* SUPPLY CURRENTS
* Locked at 2.4 GHz at the plateau middle.
alterparam vr=$vm
alterparam fin=$ftarget
reset
tran 8p 40n 0 8p
meas tran iinj avg i(vamp_inj) from=25n to=40n
meas tran idiv avg i(vamp_div) from=25n to=40n
meas tran ivdd avg i(vdd) from=25n to=40n
let ivdd = -ivdd
echo "RESULT current injbuf_vreg $&iinj A  div3_vreg $&idiv A  div3_vdd $&ivdd A"
let tr1 = -1
let tf1 = -1
meas tran tr1 when v(d3)=0.9 rise=1 td=30n
meas tran tf1 when v(d3)=0.9 fall=1 td=$&tr1
let duty = (tf1 - tr1)*$ftarget/3
let tdr = tr1 + 1.5/$ftarget
meas tran trise trig v(d3) val=0.18 rise=1 td=$&tdr targ v(d3) val=1.62 rise=1 td=$&tdr
meas tran tfall trig v(d3) val=1.62 fall=1 td=$&tr1 targ v(d3) val=0.18 fall=1 td=$&tr1
echo "RESULT d3 rise_10_90 $&trise s  fall_90_10 $&tfall s  duty $&duty"
destroy all

* INPUT CAPACITANCE
* Small signal on tp at the plateau middle with the tank sine off.
alterparam amp=0
reset
ac lin 1 2.4e9 2.4e9
let yin = (v(tps) - v(tp))/140/v(tp)
let cin = imag(yin)/(2*pi*2.4e9)
let rin = 1/real(yin)
echo "RESULT cin_tp $&cin F  rin_tp $&rin ohm"
rusage time
.endc
.end
