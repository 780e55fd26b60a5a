* pecsamp behavioural DCO and dividers, open loop at a fixed code

.param F0=2.4e9
.param KFINE=200e3
.param CODE0=64
.param CODE=74
.param VDD=1.8
.csparam period={24 / (F0 + KFINE * (CODE - CODE0))}

.include dco_behavioural.inc

vcode code 0 {CODE}
vrun run 0 1
xdco code run fb fbb phase dco_behavioural f0={F0} kfine={KFINE} code0={CODE0} lead=0 vdd={VDD}
* detector input load
cfb fb 0 10f
cfbb fbb 0 10f

.control
set num_threads=1
option reltol=1e-4
tran 1p 1.6u 0 2p uic
meas tran t10 when v(fb)=0.9 rise=10
meas tran t150 when v(fb)=0.9 rise=150
let error_fs = ((t150 - t10) / 140 - period) / 1e-15
print period error_fs
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata dco_open.txt v(fb)
rusage time
.endc
.end
