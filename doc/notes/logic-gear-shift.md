# Tracking gear lost phase after a direct shift from acquisition

The tracking gear holds only 1/16 step of frequency error with its
proportional term, and it moves the phase by 1/16 × 0.83 ps a cycle at
200 kHz a step. The acquisition limit cycle swings the code by ±8 steps, so
the mean over a span between two flips is off by up to Kp/N of a step, and
the phase at the shift can be anywhere in that limit cycle (up to about 7 ps).
With tracking started straight from the average of two acquisition windows,
some starts of the cycle model passed 10 ps after the shift.

The fix is an intermediate gear between acquisition and tracking.

| Gear | Kp | Ki | Proportional term goes to | Held until |
|---|---|---|---|---|
| acquisition | 8 | 1/4 | thermometer | two balanced windows in a row whose span means agree within 1/2 step, and the second mean ready |
| intermediate | 1 | 1/32 | thermometer | one clean 64-cycle window and its span mean ready |
| tracking | 1/16 | 1/1024 | sigma-delta | |

- The intermediate gear starts from the average of the last two acquisition
  windows, restarts the window count, and runs exactly one window.
- Tracking starts from the span mean of that one window, once its 26-cycle
  division is done, so the intermediate gear lasts 91 cycles when its window
  is clean.
- The window is clean when it has a span and no run longer than four
  decisions after the span opens. A run before the span opens is the phase
  left by acquisition being pulled in, and it does not bias the mean. A
  window that is not clean is followed by another one, which is what a
  reference step inside the window does.
- The two decisions after the shift still see the acquisition gear's last
  code of ±8 steps, so they cannot open the span.

With a Kp of one step the limit cycle is eight times smaller, so the span
mean of one window is good to about 1/N of a step. Ki = 1/32 takes up the
residual frequency error from acquisition well inside the window. The
intermediate gear makes the 1/8-step agreement at the end of acquisition
unnecessary, and it was widened to 1/2 step, which saves a window whenever
two acquisition windows differ by 1/8 to 1/2 step.

`make logic-gear-sweep` records the handover over lock codes, start phases,
four fine steps and reference steps at cycle 80 and inside the intermediate
window. Its results are in `doc/logic.md`. Every one of its 600 starts stays
within 10 ps from the shift to tracking on (worst 1.91 ps).
