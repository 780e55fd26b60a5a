* bias testbench
.include build/dev/header_tt.spice
.include spice/bias.sp

* SUPPLY AND ENABLE
vdd vdd 0 dc {vdd} pwl(0 {vdd})
ven enin 0 dc 1.8 pwl(0 0 1u 0 1.1u {vdd})
ren enin en 1k
cwen en 0 5f

xbias vdd 0 en vbn vref bias

* MIRROR CHECK
xmirror dm vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmirror dm 0 0.6

* DCO TAIL LOAD
* Estimate of the 5 mA tail's gate (W = 500 um, L = 1 um) on vbn
ctail vbn 0 4p

.control
set num_threads=1
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let imirror = -i(vmirror)
let ibias = -i(vdd) - imirror
echo bias_op vbn $&v(vbn) vref $&v(vref) imirror $&imirror ibias $&ibias

tran 2n 4u
meas tran vbn_off find v(vbn) at=0.9u
meas tran vbn_on find v(vbn) at=3.9u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_vbn when v(vbn)=0.8 rise=1
let t_start = t_vbn - t_en
echo bias_en_start $&t_start s vbn_off $&vbn_off vbn_on $&vbn_on

alter @vdd[pwl] = [ 0 0 10u $supply ]
alter @ven[pwl] = [ 0 0 10u $supply ]
tran 5n 14u
meas tran t_vbn2 when v(vbn)=0.8 rise=1
meas tran vbn_end find v(vbn) at=13.9u
meas tran vref_end find v(vref) at=13.9u
echo bias_ramp_start $&t_vbn2 s vbn $&vbn_end vref $&vref_end
.endc
.end
