* RING OUTPUT
.subckt dco_divided code run d800 phase f0=2.4e9 kfine=200e3 code0=64 lead=0 vdd=1.8 sharpness=12
bdev 0 phase i = {kfine / 24} * (v(code) - {code0}) * v(run)
cdev phase 0 1
rdev phase 0 1e15

* f/3 square wave with 36 ps edges, eight cycles for each fb cycle of phase
bd800 d800 0 v = {vdd / 2} * (1 + tanh({sharpness} * sin(2 * pi * ({f0 / 3} * time + 8 * v(phase) + {lead * f0 / 3}))))
.ends

* TANK
.subckt dco_tank code run tp tn phase f0=2.4e9 kfine=200e3 code0=64 lead=0 vdd=1.8 swing=0.55
bdev 0 phase i = {kfine / 24} * (v(code) - {code0}) * v(run)
cdev phase 0 1
rdev phase 0 1e15

bvtp tp 0 v = {vdd} + {swing} * sin(2 * pi * ({f0} * time + 24 * v(phase) + {lead * f0}))
bvtn tn 0 v = {vdd} - {swing} * sin(2 * pi * ({f0} * time + 24 * v(phase) + {lead * f0}))
.ends
