# Gear shift through an intermediate gear

The loop leaves acquisition through an intermediate gear before it tracks.

| Gear | Kp | Ki | Proportional term goes to | Held until |
|---|---|---|---|---|
| acquisition | 8 | 1/4 | thermometer | two balanced windows in a row whose span means agree within 1/8 step, and the second mean ready |
| intermediate | 1 | 1/32 | thermometer | one clean 64-cycle window and its span mean ready |
| tracking | 1/16 | 1/1024 | sigma-delta | |

Gains are in fine steps. At each shift the integral restarts from a span mean
and the thermometer base is set again under it. The clamp stays on the
integral alone, as in both older gears.

- The intermediate gear starts from the average of the last two acquisition
  windows, restarts the window count, and runs exactly one window.
- Tracking starts from the span mean of that one window, once its 26-cycle
  division is done. The intermediate gear is therefore held for 91 cycles
  (0.91 µs) when its window is clean.
- The intermediate window is clean when it has a span and no run longer than
  four decisions after the span opens. A run before the span opens is the
  phase left by acquisition being pulled in, and it does not bias the mean.
  A window that is not clean is followed by another one.
- The two decisions after the shift still see the acquisition gear's last
  code of ±8 steps. `lock_detect` and `span_mean` keep them from opening the
  span, because a flip there can start the span several picoseconds away
  from zero.

The Kp of one step goes to the thermometer with the acquisition gear's Kp of
eight. On the dither it would push the sigma-delta's input (the remainder of
1/4 to 7/4 plus Kp) outside the two units' range of 0 to 2. The thermometer
therefore moves by a step on every flip of the detector in this gear, as it
does by eight in acquisition. The code the DCO sees equals integral plus
proportional term in the intermediate gear too, to within 1/64 step over the
gear in `tb_logic.sv`.

The port `gear` stays 1 in tracking only. The three-valued gear state is
internal to `pecsamp_ctrl_loop`.

## Why the handover needed a third gear

The tracking gear holds only 1/16 step of frequency error with its
proportional term, and it moves the phase by 1/16 × 0.83 ps a cycle at
200 kHz a step. The acquisition limit cycle swings the code by ±8 steps, so
the mean over a span between two flips is off by up to Kp/N of a step, and
the phase at the shift can be anywhere in that limit cycle (up to about 7 ps).
An earlier sweep of the cycle model at 200 kHz a step (lock codes 63.5 to
65.9, leads of −40 to +40 ps), with tracking started straight from the average
of the two acquisition windows, handed over up to 0.144 step and let 56 of 452
starts pass 10 ps after the shift (worst 12.75 ps).

With a Kp of one step the limit cycle is eight times smaller, so the span
mean of one window is good to about 1/N of a step, and the phase at the
handover is within a couple of steps' move (1.9 ps at worst in the sweep
below). Ki = 1/32 takes up the residual frequency error from acquisition, up
to 0.37 step, in about a dozen cycles, well inside the window.

## Results

A cycle model in Icarus (`build/logicgear/tb_sweep.sv`, run by
`build/logicgear/sweep.sh`) closes the RTL of `pecsamp_ctrl_loop` around a
phase integrator with half a cycle of latency. It covers lock codes 64.0 to
65.9 in tenths of a step (preset 64 below 65 and 65 above), leads of −40 to
+40 ps in 10 ps steps, with and without a 20 ps reference step at cycle 80,
for 2000 cycles. The fine step sets the phase a reference cycle per step of
error: 0.733 ps at 176 kHz, 0.833 ps at 200 kHz, 0.858 ps at 206 kHz and
1.046 ps at 251 kHz.

| Fine step | Reference step | Starts | Within 10 ps from the shift to tracking | Worst phase from the shift to tracking | Worst error handed to tracking | Worst error handed to the intermediate gear | Worst phase in the intermediate gear | First tracking cycle |
|---|---|---|---|---|---|---|---|---|
| 176 kHz | none | 180 | 180 | 1.53 ps | 0.023 step | 0.18 step | 8.9 ps | 246 to 566 |
| 176 kHz | 20 ps | 180 | 180 | 1.52 ps | 0.025 step | 0.14 step | 8.9 ps | 374 to 694 |
| 200 kHz | none | 180 | 180 | 1.58 ps | 0.027 step | 0.15 step | 10.3 ps | 246 to 566 |
| 200 kHz | 20 ps | 180 | 180 | 1.67 ps | 0.025 step | 0.14 step | 10.3 ps | 374 to 566 |
| 206 kHz | none | 180 | 180 | 1.80 ps | 0.025 step | 0.15 step | 10.6 ps | 246 to 566 |
| 206 kHz | 20 ps | 180 | 180 | 1.80 ps | 0.021 step | 0.20 step | 10.6 ps | 246 to 630 |
| 251 kHz | none | 180 | 180 | 1.82 ps | 0.031 step | 0.13 step | 12.9 ps | 246 to 502 |
| 251 kHz | 20 ps | 180 | 180 | 2.16 ps | 0.024 step | 0.37 step | 12.9 ps | 246 to 630 |

Every start stays within 10 ps from the shift to tracking on. The larger
phase inside the intermediate gear is the acquisition limit cycle's, which
the gear pulls in at one step's move a cycle. In 2 of the 1440 starts the
first intermediate window was not clean and a second one was used.

The tracking gear takes its first decision at cycle 246 after acquisition
starts at the earliest (2.46 µs), against 155 before. Without the reference
step, 268 of 720 starts track from cycle 246 and 358 from cycle 310. With
the step, most (608 of 720) track from cycle 374, because the window that
holds the step is not used. The latest start tracks from cycle 694.

The 0.91 µs of the intermediate gear takes the place of the 1 µs allowed for
settling after the gear shift in the relock budget, because the phase needs no
further settling once tracking starts.
