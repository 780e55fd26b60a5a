outbuf bench: tank drive, 150 fF load, edges, duty cycle, current, input capacitance
.include build/dev/header_tt.spice
.include spice/outbuf.sp

.param freq=2.4e9
.param amp=0.4
.param rsrc=140

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ivbn 0 vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TANK DRIVE
* Each side has half the tank's parallel resistance and centres on vdd like the coil's centre tap.
vsp srcp 0 sin({vdd} {amp} {freq} 0 0 0)
vsn srcn 0 sin({vdd} {amp} {freq} 0 0 180)
rsp srcp tps {rsrc}
rsn srcn tns {rsrc}
vmp tps tp 0
vmn tns tn 0

xdut vdd 0 vbn tp tn clk_out outbuf

* SAMPLING NETWORK
cload clk_out 0 150f

* ADMITTANCE CHECK
* A known 10 fF and 40 kOhm on a third drive, read by the same extraction as tp and tn.
vsr srcr 0 sin({vdd} {amp} {freq} 0 0 0)
rsr srcr trs {rsrc}
vmr trs tr 0
cref tr 0 10f
rref tr 0 40k

.option method=trap
.tran 2.0833p 20n 10n 2.0833p

.control
set num_threads=1

foreach amplitude 0.4 0.25
  alterparam amp=$amplitude
  reset
  run
  let vd = v(vdd)[0]
  let lo = 0.1*vd
  let hi = 0.9*vd
  let mid = 0.5*vd

  * EDGES AND DUTY CYCLE OVER 20 CYCLES
  * Every crossing is searched forward from a mid-level crossing, so each edge count is exact.
  let first = -1
  let last = -1
  meas tran first when v(clk_out)=$&mid rise=2
  meas tran last when v(clk_out)=$&mid rise=22
  let rising = 0
  let falling = 0
  let high = 0
  let ok = (first gt 0)*(last gt first)
  let k = 2
  while k < 22
    let up = -1
    let down = -1
    meas tran up when v(clk_out)=$&mid rise=$&k
    meas tran down when v(clk_out)=$&mid td=$&up fall=1
    let high = high + down - up
    let ok = ok*(up gt 0)*(down gt up)

    let start = -1
    let stop = -1
    meas tran start when v(clk_out)=$&hi td=$&up fall=1
    meas tran stop when v(clk_out)=$&lo td=$&start fall=1
    let falling = falling + stop - start
    let ok = ok*(start gt up)*(stop gt start)

    let start = -1
    let stop = -1
    meas tran start when v(clk_out)=$&lo td=$&down rise=1
    meas tran stop when v(clk_out)=$&hi td=$&start rise=1
    let rising = rising + stop - start
    let ok = ok*(start gt down)*(stop gt start)
    let k = k + 1
  end

  * SUPPLY CURRENT
  let idd = 1
  meas tran idd avg i(vdd) from=10n to=20n

  let rise_ps = 1e12*rising/20
  let fall_ps = 1e12*falling/20
  let period_ps = 1e12*(last - first)/20
  let duty_pct = 100*high/(last - first)
  let idd_ma = -1e3*idd
  let measured = ok*(idd lt 0)
  echo RESULT amp $amplitude rise_ps $&rise_ps
  echo RESULT amp $amplitude fall_ps $&fall_ps
  echo RESULT amp $amplitude period_ps $&period_ps
  echo RESULT amp $amplitude duty_pct $&duty_pct
  echo RESULT amp $amplitude idd_ma $&idd_ma
  echo RESULT amp $amplitude measured $&measured

  * INPUT ADMITTANCE AT THE FUNDAMENTAL
  linearize v(tp) v(tn) v(tr) i(vmp) i(vmn) i(vmr)
  let w = 2*pi*2.4e9
  let c = cos(w*time)
  let s = sin(w*time)
  foreach side p n r
    let vc = mean(v(t$side)*c)
    let vs = mean(v(t$side)*s)
    let ic = mean(i(vm$side)*c)
    let is = mean(i(vm$side)*s)
    let magnitude = vc^2 + vs^2
    let cin_ff = 1e15*(ic*vs - is*vc)/magnitude/w
    let rin_kohm = 1e-3*magnitude/(ic*vc + is*vs)
    let peak = 2*sqrt(magnitude)
    echo RESULT amp $amplitude t$side cin_ff $&cin_ff rin_kohm $&rin_kohm peak_v $&peak
  end
end

rusage time
.endc
.end
