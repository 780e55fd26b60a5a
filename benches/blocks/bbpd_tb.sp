bbpd testbench: decision, settling, supply current and offset
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bbpd.sp

* skew is the fb rising edge minus the ref rising edge at the pins, both at vdd/2
.param sk=0 prior=20e-12 cal=0 tr=60e-12 h={tr/2}
.param s={sk+cal} p={prior+cal}

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* REFERENCE
* inverted at the source because a standard-cell inverter drives the pin
vref refsrc 0 pulse({vdd} 0 {1n-h} {tr} {tr} {5n-tr} 10n)
xrefdrv refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
cl_ref ref 0 2f $ the logic's clock input
cw_ref ref 0 5f

* FEEDBACK
* cycle 0 sets out to the opposite of the decision under test, cycles 1 and 2 carry the skew
vfb fbsrc 0 pwl(0 0 {1n+p-h} 0 {1n+p+h} {vdd} {6n+p-h} {vdd} {6n+p+h} 0
+ {11n+s-h} 0 {11n+s+h} {vdd} {16n+s-h} {vdd} {16n+s+h} 0
+ {21n+s-h} 0 {21n+s+h} {vdd} {26n+s-h} {vdd} {26n+s+h} 0)
vfbb fbbsrc 0 pwl(0 {vdd} {1n+p-h} {vdd} {1n+p+h} 0 {6n+p-h} 0 {6n+p+h} {vdd}
+ {11n+s-h} {vdd} {11n+s+h} 0 {16n+s-h} 0 {16n+s+h} {vdd}
+ {21n+s-h} {vdd} {21n+s+h} 0 {26n+s-h} 0 {26n+s+h} {vdd})
rfb fbsrc fbd 200 $ source impedance, keeps the 60 ps edges
rfbb fbbsrc fbbd 200
cl_fb fbd 0 2f $ the logic's edge counter
cw_fb fbd 0 4f
cw_fbb fbbd 0 3f
vsfb fbd fb 0 $ current sense for input charge
vsfbb fbbd fbb 0

* DETECTOR
xpd vdd 0 ref fb fbb out bbpd
cl_out out 0 5f $ one standard-cell input
cw_out out 0 2f

.control
set num_threads=1
option method=trap noinit
set tmax = 2e-12
set fails = 0

* CALIBRATION
* move the fb source so that a zero skew puts fb and ref together at the pins
reset
tran 0.5p 21n 0 $tmax
let vs = vecmax(v(vdd))
set vsup = "$&vs"
meas tran tref1 when v(ref)=$vsup/2 rise=2
meas tran tfb1 when v(fb)=$vsup/2 rise=2
let cal = tref1 - tfb1
alterparam cal=$&cal
meas tran tr_ref trig v(ref) val=$vsup*0.1 rise=2 targ v(ref) val=$vsup*0.9 rise=2
meas tran tr_fb trig v(fb) val=$vsup*0.1 rise=2 targ v(fb) val=$vsup*0.9 rise=2
meas tran tf_fbb trig v(fbb) val=$vsup*0.9 fall=2 targ v(fbb) val=$vsup*0.1 fall=2
let edges = vector(3)
let edges[0] = tr_ref*1e12
let edges[1] = tr_fb*1e12
let edges[2] = tf_fbb*1e12
echo "edges 10-90 % in ps (ref, fb, fbb): $&edges"

* OFFSET
* bisect to 0.05 ps with the previous decision at 0 and then at 1
* the sense amplifier samples about 50 ps after the ref edge, so the bracket is not centred on zero
* A bisection that never sees both decisions ends at an end of the bracket with no flip
* inside it, as an inverted output does, so it counts as a failure.
foreach before 250e-12 -150e-12
  alterparam prior=$before
  set lo = -150e-12
  set hi = 250e-12
  set pinlo = 0
  set pinhi = 0
  set seen_one = 0
  set seen_zero = 0
  let width = $hi - $lo
  while width gt 0.05e-12
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam sk=$mid
    reset
    tran 0.5p 21n 0 $tmax
    meas tran te1 when v(ref)=$vsup/2 rise=2
    meas tran tf1 when v(fb)=$vsup/2 rise=2
    meas tran o1 find v(out) at=$&te1+2n
    let pin = tf1 - te1
    if o1 gt $vsup/2
      set lo = $mid
      set pinlo = "$&pin"
      set seen_one = 1
    else
      set hi = $mid
      set pinhi = "$&pin"
      set seen_zero = 1
    end
    let width = $hi - $lo
  end
  if $seen_one = 1 & $seen_zero = 1
    let flip = ($pinlo + $pinhi)/2*1e12
    echo "offset with the previous decision set by skew $before: $&flip ps at the pins"
  else
    let f = $fails + 1
    set fails = "$&f"
    echo "FAIL at the bisection with the previous decision set by skew $before: no flip between -150 and 250 ps"
  end
end
let center = ($lo + $hi)/2
set center = "$&center"

* SKEW TABLE
* skews around the flip point, and two far outside it for the sign
echo "skew_from_flip_ps pin_skew_ps decision1 decision2 settle1_ps settle2_ps late_ps idd_uA"
foreach delta -200e-12 -20e-12 -1e-12 -0.1e-12 0.1e-12 1e-12 20e-12 200e-12
  let skew = $center + $delta
  let before = $center + 20e-12
  if $delta gt 0
    let before = $center - 20e-12
  end
  alterparam sk=$&skew
  alterparam prior=$&before
  reset
  tran 0.5p 31n 0 $tmax
  meas tran te1 when v(ref)=$vsup/2 rise=2
  meas tran te2 when v(ref)=$vsup/2 rise=3
  meas tran tf1 when v(fb)=$vsup/2 rise=2
  meas tran o1 find v(out) at=$&te1+2n
  meas tran o2 find v(out) at=$&te2+2n
  meas tran idd avg i(vdd) from=$&te1 to=$&te1+10n
  let d1 = o1 gt $vsup/2
  let d2 = o2 gt $vsup/2
  let expect = $delta lt 0
  let off1 = (abs(v(out) - d1*$vsup) gt 0.1*$vsup) * (time gt te1) * (time lt te2)
  let off2 = (abs(v(out) - d2*$vsup) gt 0.1*$vsup) * (time gt te2) * (time lt te2+10n-20p)
  let late = (abs(v(out) - d1*$vsup) gt 0.1*$vsup) * (time gt te1+2n) * (time lt te2)
  let u1 = integ(off1)
  let u2 = integ(off2)
  let ul = integ(late)
  let n = length(time) - 1
  let row = vector(8)
  let row[0] = $delta*1e12
  let row[1] = (tf1 - te1)*1e12
  let row[2] = d1
  let row[3] = d2
  let row[4] = u1[n]*1e12
  let row[5] = u2[n]*1e12
  let row[6] = ul[n]*1e12
  let row[7] = -idd*1e6
  echo "$&row"
  let bad = (d1 ne expect) + (d2 ne expect) + (ul[n] gt 0)
  if bad gt 0
    let f = $fails + 1
    set fails = "$&f"
    echo "FAIL at $delta from the flip point"
  end
end

* KICKBACK AND INPUT CHARGE
* fb leads by 1 ns, so both inputs sit at the rails when ref rises
alterparam sk=-1e-9
alterparam prior=250e-12
reset
tran 0.5p 21n 0 $tmax
meas tran te1 when v(ref)=$vsup/2 rise=2
let window = (time gt te1-20p) * (time lt te1+500p)
let kick = vector(2)
let kick[0] = vecmax(($vsup - v(fb)) * window)*1e3
let kick[1] = vecmax(v(fbb) * window)*1e3
echo "kickback at the ref edge in mV (fb dip, fbb rise): $&kick"

* input charge over an fb edge that lands on the ref edge
alterparam sk=$center
reset
tran 0.5p 21n 0 $tmax
meas tran tfb when v(fb)=$vsup/2 rise=2
let edge = (time gt tfb-200p) * (time lt tfb+200p)
let qfb = integ(i(vsfb) * edge)
let qfbb = integ(i(vsfbb) * edge)
let n = length(time) - 1
let charge = vector(2)
let charge[0] = qfb[n]/$vsup*1e15
let charge[1] = -qfbb[n]/$vsup*1e15
echo "input charge over one edge in fF (fb, fbb): $&charge"

echo "failures: $fails"
rusage totaltime
.endc
.end
