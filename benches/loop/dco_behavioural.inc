* Behavioural DCO and dividers: fb phase integrated from the effective fine code

.subckt dco_behavioural code run fb fbb phase f0=2.4e9 kfine=200e3 code0=64 lead=0 vdd=1.8 sharpness=100
* Frequency deviation integrated as fb cycles on a 1 F node, so the large
* F0*time term stays in the expression where it is exact in double precision.
bdev 0 phase i = {kfine / 24} * (v(code) - {code0}) * v(run)
cdev phase 0 1
rdev phase 0 1e15

* fb edges sit where the phase crosses whole cycles, 35 ps 10 to 90%
bfb fb 0 v = {vdd / 2} * (1 + tanh({sharpness} * sin(2 * pi * ({f0 / 24} * time + v(phase) + {lead * f0 / 24}))))
bfbb fbb 0 v = {vdd / 2} * (1 - tanh({sharpness} * sin(2 * pi * ({f0 / 24} * time + v(phase) + {lead * f0 / 24}))))
.ends
