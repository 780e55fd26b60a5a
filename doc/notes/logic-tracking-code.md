# Tracking code off by half a step after the gear shift

In the behavioural loop at typical with the preset and the DCO's lock code at
65, the DCO saw 64 and 65 on alternate cycles after the gear shift (mean 64.5)
while the detector called `fb` late, and the phase drifted by about 0.3 ps a
cycle for 240 cycles. The split of the code between thermometer and dither was
not at fault. Over every stretch we checked, the code the DCO sees (bank and
dither lines high) follows integral plus proportional term to within 1/256 of
a step. The integral itself had been restarted at about 64.5.

The cause was the window handed to the tracking gear. The shift came at cycle
158, after the second lock window, which held the 20 ps reference step at
cycle 80. The acquisition limit cycle absorbed the step without a run longer
than four decisions, so the window counted as balanced. Its span mean
included the frequency excursion that took up the step, which is about
20 ps / (0.83 ps × 50 cycles), or half a step low. The tracking gear holds only
1/16 step and its integral corrects 1/1024 step a cycle, so the phase ran away
by about 0.83 ps × 0.4² × 512 ≈ 70 ps before the integral caught up. With the
preset at 64 the same window happened to hold a run of five, lock came a
window later, and the handover was clean. A start transient inside the first
window does the same thing on a smaller scale (up to 0.38 step in the cycle
model).

The fix is in `span_mean` and `lock_detect`. `span_mean` keeps the previous
window's result, hands on the average of the last two, and asserts `agree`
when they differ by 1/8 step or less. The gear shifts only after two balanced
windows in a row whose means agree. A window that holds a phase step therefore
disagrees with both of its neighbours and is never used. This costs one
window (0.64 µs) of relock time, and two after a step.

Results from the cycle model in `tb_logic.sv` (0.833 ps a cycle per step,
half-cycle latency, presets 64 and 65, 8 lock codes, leads from −30 to +30 ps,
with and without a 20 ps step at cycle 80):

| Figure | Before | After |
|---|---|---|
| integral handed over, worst distance from the lock code | 0.36 step | under 3/16 step |
| phase from 100 cycles after the shift, worst | 39 ps | under 10 ps |
| DCO code against integral + proportional term, 256-cycle mean | within 1/256 | within 1/256 |

A wider sweep of the same cycle model (452 starts, lock codes 64.0 to 65.9 in
tenths of a step, leads from −40 to +40 ps) handed the integral over within
0.144 step of the lock code. In 5 starts the phase still passed 10 ps after
100 cycles of tracking (up to 12.4 ps). Most of that is the phase left by the
acquisition limit cycle at the shift (up to 7.2 ps), which the tracking gear
removes at about 0.05 ps a cycle.

The intermediate gear described in `logic-gear-shift.md` now stands between
acquisition and tracking and takes up that phase and frequency residue before
tracking starts.
