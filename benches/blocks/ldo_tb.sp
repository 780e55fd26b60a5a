* ldo testbench
.include build/dev/header_tt.spice
.param code=32 ripple=0 pulse=0
.include spice/bias.sp
.include spice/ldo.sp

* SUPPLIES
* Separate sources for bias and regulator so that the regulator's own current can be read
vddb vddb 0 {vdd}
vddl vddl 0 dc {vdd} sin({vdd} {ripple} 1meg)
ven enin 0 {vdd}
ren enin en 1k
cwen en 0 5f

xbias vddb 0 en vbn vref bias

* TRIM CODE
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

xldo vddl 0 en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo

* LOAD
* Divider and injection buffer: 0.5 mA at 1.2 V as a resistor, plus their 2.4 GHz supply pulses
rload vreg 0 2.4k
iring vreg 0 pulse(0 {pulse} 0 20p 20p 60p 416.67p)
istep vreg 0 0

.control
set num_threads=1

* TRIM LAW
foreach c 0 16 31 32 48 55 63
  alterparam code=$c
  reset
  op
  let iown = -i(vddl) - v(vreg)/2.4k
  let ibias = -i(vddb)
  echo ldo_op code $c vreg $&v(vreg) iown $&iown ibias $&ibias
end

* DROPOUT AT THE RIPPLE TROUGH
foreach c 48 55 56
  alterparam code=$c
  reset
  alter vddl dc=1.69
  op
  echo ldo_trough code $c vreg $&v(vreg) vdd 1.69
  alter vddl dc=1.8
end

* ONE-CODE STEP AND LOAD STEP
alterparam code=31
reset
alter @vt0[pwl] = [ 0 1.8 0.5u 1.8 0.5001u 0 ]
alter @vt1[pwl] = [ 0 1.8 0.5u 1.8 0.5001u 0 ]
alter @vt2[pwl] = [ 0 1.8 0.5u 1.8 0.5001u 0 ]
alter @vt3[pwl] = [ 0 1.8 0.5u 1.8 0.5001u 0 ]
alter @vt4[pwl] = [ 0 1.8 0.5u 1.8 0.5001u 0 ]
alter @vt5[pwl] = [ 0 0 0.5u 0 0.5001u 1.8 ]
alter @istep[pwl] = [ 0 0 1.5u 0 1.501u 0.2m ]
tran 1n 2.5u
meas tran v31 find v(vreg) at=0.49u
meas tran v32 find v(vreg) at=1.49u
meas tran vpeak max v(vreg) from=0.5u to=1.49u
meas tran vat05 find v(vreg) at=1.0u
let lo = v32 - 0.1*(v32-v31)
meas tran tsettle when v(vreg)=lo rise=1 from=0.5u
let tcode = tsettle - 0.5u
let overshoot = (vpeak - v32)/(v32 - v31)
let step = v32 - v31
let residue = vat05 - v32
echo ldo_step v31 $&v31 v32 $&v32 step $&step t90 $&tcode overshoot $&overshoot residue_0.5us $&residue
meas tran vload find v(vreg) at=2.49u
meas tran vdip min v(vreg) from=1.5u to=2.49u
meas tran vrebound max v(vreg) from=1.55u to=2.49u
let droop = vload - v32
let dip = vdip - vload
let rebound = vrebound - vload
echo ldo_load droop $&droop dip $&dip rebound $&rebound
wrdata build/ldo/step v(vreg)

* SUPPLY RIPPLE, 20 mV AT 1 MHz, CODE 32
alter @istep[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt3[pwl] = [ 0 0 1 0 ]
alter @vt4[pwl] = [ 0 0 1 0 ]
alter @vt5[pwl] = [ 0 1.8 1 1.8 ]
alterparam ripple=20m
reset
tran 2n 4u
meas tran rmax max v(vreg) from=2u to=4u
meas tran rmin min v(vreg) from=2u to=4u
meas tran smax max v(vddl) from=2u to=4u
meas tran smin min v(vddl) from=2u to=4u
let supply_pp = smax - smin
let vreg_pp = rmax - rmin
echo ldo_ripple vdd_pp $&supply_pp vreg_pp $&vreg_pp

* RING PULSES, CODE 32
alterparam ripple=0
alterparam pulse=1.0m
reset
alter rload 4.4k
tran 10p 60n
meas tran iavg avg i(vddl) from=40n to=60n
meas tran pmax max v(vreg) from=40n to=60n
meas tran pmin min v(vreg) from=40n to=60n
let pulse_pp = pmax - pmin
echo ldo_pulse vreg_pp $&pulse_pp supply $&iavg
.endc
.end
