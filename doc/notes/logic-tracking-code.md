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
when they are close. The gear shifts only after two balanced windows in a row
whose means agree. A window that holds a phase step therefore disagrees with
both of its neighbours and is never used. This costs one window (0.64 µs) of
relock time, and two after a step.

The agreement was first 1/8 step. That still left starts whose phase passed
10 ps in tracking, mostly from the phase left by the acquisition limit cycle
at the shift, which the tracking gear removes at about 0.05 ps a cycle. The
intermediate gear in `logic-gear-shift.md` now takes up that phase and
frequency residue before tracking starts, and the agreement is 1/2 step. The
cases with a step at cycle 80 in `make logic-test` and the sweep of `make
logic-gear-sweep` cover it.
