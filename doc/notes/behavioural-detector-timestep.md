# Detector resolution set by the time step

The behavioural detector samples `fb` with event bridges, which act at the
first time point past the threshold. With `tran 1p` the default maximum step
was 1 ps, and the 200-cycle run was on course for about 20 minutes. With a 5 ps maximum step the
detector decided against the sign of the measured lead 28 times in 200 cycles,
for leads of up to 4.3 ps. The deck now runs with a 20 ps maximum step and a
repeating breakpoint every 1 ps from 25 ps before to 45 ps after each `ref`
crossing. No decision was wrong in 400 cycles, at about 64 s of CPU for 200
cycles.
