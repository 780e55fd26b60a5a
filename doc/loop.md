# Closed loop

The `loop` bench (`benches/loop.py`) closes the PLL at one corner on the
schematic of every analog block, with the loop logic in Icarus through
`d_cosim`. signoff runs it at tt, ss and ff and passes the corner's model
header and the blocks' netlist. Every control line of the IP is driven by a
kit standard cell, the reference reaches the IP through 50 Ω and a `buf_2`,
and `clk_out` carries 150 fF.

A whole loop of 200 reference cycles on transistors would cost far more than
the 30 CPU minutes a corner that the specification allows (the bench prints
the projection as `full_loop_minutes` from the in-lock run's own cost). The
bench therefore uses the specification's two-run form, and it stops with an
error if the projection ever falls under 30 minutes, because the whole loop
must then be run instead.

## Runs

The bench makes six or seven transients, each in its own ngspice process,
two at a time. The trim run and then the tuning runs go beside the detector
run, and the in-lock run beside the settling run, which has its own folder
and its own copy of the compiled logic. The tuning run is two or three
transients in a row.

| Order | Run | Circuit | Result used |
|---|---|---|---|
| 1 | trim | the injection buffer, ring and `tspc_div4` on a supply ramp from 0.7 to 1.7 V over 400 ns, injected at 2.4 GHz with the tank's swing through 140 Ω a side, then bias and regulator at an operating point a code, loaded by the ring's current (`benches/trim.py`) | the window of vreg in which `d3` and the ring node `n1` run at 800 MHz, and the code whose settled vreg lies nearest its middle |
| 1 | detector | `tspc_div4`, `tspc_div2` and the detector, `d3` from a kit `buf_2` standing in for the ring's restorer, run so that `fb` walks past `ref` by 2.5 ps a cycle from 20 ps, placed at 30 ns because no tank or ring has to start | the skew at which the decision flips behind the dividers' own `fb` and `fbb`, and the delay of the reference buffer |
| 2 | tuning | the whole analog top at fixed codes, first band 0 and band 31, then fine codes 88 and 40 and the dither units at the chosen band | band, fine preset, fine step, dither step with its sign, amplitude, build-up |
| 3 | in-lock | every analog block on transistors and the logic, 20 reference cycles | count, correction sign and size, power |
| 3 | settling | behavioural DCO and dividers fitted to the tuning run, the detector on transistors and the logic, 640 reference cycles | acquisition, step recovery, lock and tracking |

The trim run stands in for the logic's plateau search until the sequencer
runs in the loop. It takes the regulator's settled level at each code, because
the regulator does not follow a staircase of 30 ns a code, and the plateau
found on one lay up to four codes off (`doc/notes/div3-trim-staircase.md`).
The spur bench uses the same search. The tuning run starts with the ring
supply at the chosen code's settled level, and the in-lock run at the
regulator's own operating point.

## In-lock run

The in-lock run is one transient on transistors:
- A reset pulse and two reference pulses take the logic through reset while
  the DCO builds up and the ring and dividers start. The logic holds the
  preset code. The TSPC dividers are held by the IP's `div_reset` until the
  first reference pulse falls, where the logic's clock rises, through a kit
  `buf_1` that stands in for the sequencer's flop.
- At 100 ns the transient stops. The control block finds the last `fb`
  edge, places the next reference train so that `fb` lags the detector's
  balance point by 30 ps, and resumes. No pre-run is needed, because the
  `fb` period at the preset is known from the tuning run. The wait is set by
  the start of the tank and the ring, whose frequency moves by up to 1% in
  the first few tens of nanoseconds. With vreg started at a set value 20 to
  30 mV low, the wait had been 220 ns (`doc/notes/loop-regulator-settle.md`).
- After ten edges the reference steps 30 ps later, which puts `fb` about
  30 ps ahead of the balance point, and ten more edges follow. The
  acquisition gear pulls in about 6 ps a cycle at ss, so a half of seven
  edges left no room to show the error held inside the limit cycle.

This is the cheapest form we found that shows the correction from both sides
in one run. Separate runs for the two sides would each pay for the operating
point and the start-up again.

The balance point is the detector run's, taken behind the transistor
dividers, because the detector flips at a skew that depends on the edge it
sees. The run prints its own balance point from its decisions as a check.

Only the fine lines within 16 codes of the preset are driven by inverters
from the logic. The others are held by `conb_1` tie cells at the level the
logic gives them, which saves some 190 devices. In 20 cycles the
acquisition gear moves the code by at most 8 plus 20 integral steps of 1/4,
and the run fails if the logic's thermometer count leaves the driven lines.

XSPICE lowers `trtol` to 1 when a deck holds A devices. The loop decks set it
back to 7 (`set xtrtol=7`), the value of every block run, with the maximum
step unchanged.

The in-lock run passes when all of these hold:
- one `fb` edge for each reference edge and two `ph0` edges for each `fb`
  edge;
- after every edge with more than 5 ps of error, the code applied half a
  cycle later, where it stands 4 or more codes from the preset (half the
  acquisition gear's Kp), stands on the side that reduces the error, and such
  codes are seen on both sides;
- in each half the error falls inside the limit cycle, twice the phase that
  Kp moves in one cycle, and stays there for at least the last two edges;
- the fitted change of the phase slope against the code is 0.8 to 1.25 times
  its value from the tuning run, with the reference step taken out;
- the logic's code stays on the driven lines.

## Settling run

The settling run has a behavioural DCO and dividers
(`benches/loop/dco_behavioural.inc`) fitted to the corner's tuning run (the
frequency at the preset, the fine step and the dither step with its sign),
the StrongARM detector on transistors with the same reference buffer, and the
same logic. `fb` leaves the behavioural dividers through 200 Ω, which stands
for the `tspc_div2` drivers. The run starts with `fb` 40 ps ahead of the
detector run's balance point, takes a 20 ps reference step at cycle 80,
detects lock, passes through the intermediate gear to tracking and runs to
cycle 640.

The run's maximum step is 200 ps, 50 steps an `fb` cycle, and a breakpoint
every 8 ps from 40 ps before to 120 ps after each `ref` edge at the pin keeps
the step fine where `fb` crosses and the detector decides. Without the grid
the truncation test let the step grow across the `fb` edge and the decisions
blurred.

The behavioural `fb` edge is faster than the dividers' own, so the detector
balances about 10 ps earlier on it (table below). The errors of this run are therefore taken
against the balance point of its own decisions, the skew that the fewest
decisions disagree with (`settling_disagree` counts them).

The run is locked when the error settles inside ±10 ps and stays there to the
end, the lock flag is high at the end, the gear has shifted, and 30 or more
cycles in the tracking gear stay inside ±10 ps. Acquisition and the step are
judged on their own parts of the record: `settle_ns` runs from the first
active edge to the last entry into ±10 ps before the step, and
`step_settle_ns` from the step to the last entry before the gear shift.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | 1 when the settling run is locked and the in-lock run passes |
| `inlock_start_late_ps`, `inlock_start_early_ps` | in-lock | error at the first edge of each half |
| `inlock_moves_late`, `inlock_moves_early`, `inlock_wrong_moves` | in-lock | judged code moves on each side, and those that went the wrong way |
| `inlock_settled` | in-lock | 1 when both halves fall into the limit cycle (`inlock_limit_band_ps`) |
| `inlock_gain_ratio` | in-lock | fitted correction gain over the tuning run's |
| `inlock_own_balance_ps` | in-lock | balance point of the run's own decisions, a check on `detector_balance_ps` |
| `inlock_code_low`, `inlock_code_high` | in-lock | range of the logic's thermometer count |
| `power_mw` | in-lock | supply power of the analog blocks and the coil's centre tap over the 20 cycles |
| `detector_balance_ps` | detector | `fb` after the `ref` pin at which the decision flips |
| `settling_balance_ps`, `settling_start_ps` | settling | balance point of the run's decisions, and the start error against it |
| `settle_ns`, `step_settle_ns` | settling | acquisition from the start error, and recovery from the 20 ps step |
| `gear_shift_cycle`, `tracking_cycles`, `tracking_worst_ps` | settling | first cycle in the next gear, cycles in tracking and the largest error there |
| `cpu_s` | all | CPU time of the bench's own simulations |

## Dither sign

`make loop-dither-sign` runs the block runs and the settling run at tt with
the measured dither step inverted. A loop whose dither units act against the
bank still locks in acquisition, so only the tracking gear shows it. The
target fails unless the settling run loses lock. At tt it passed: with the
dither step inverted the error took 240 ns to settle, the step 2.79 µs, the
gear never shifted and `settling_locked` was 0 (`make loop-dither-sign`,
behavioural settling run, 553 CPU seconds).

## Results

The figures are from the CI run named in the README, on the schematic of
every block; the settling run has the behavioural DCO and dividers, and the
agreement figure compares the model with the in-lock run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim code (window of vreg that divides by three) | 34 (1.0875 to 1.2375 V) | 42 (1.1750 to 1.4375 V) | 25 (1.0000 to 1.0875 V) |
| Band, fine preset | 18, 74 | 27, 55 | 7, 82 |
| `detector_balance_ps` | 52.56 | 75.01 | 42.50 |
| `inlock_start_late_ps`, `inlock_start_early_ps` | 33.1, -24.8 | 30.4, -25.4 | 33.6, -23.2 |
| `inlock_moves_late`, `inlock_moves_early`, `inlock_wrong_moves` | 8, 5, 0 | 6, 8, 0 | 8, 6, 0 |
| `inlock_settled`, `inlock_gain_ratio` | 1, 0.983 | 1, 1.010 | 1, 1.026 |
| `inlock_own_balance_ps` | 55.10 | 74.16 | 43.77 |
| `inlock_gain_ps`, `model_gain_ps`, `agreement_pct` | 6.283, 6.373, 1.4 | 6.476, 6.438, 0.6 | 6.352, 6.141, 3.3 |
| `inlock_offset_ps`, `model_offset_ps` | 0.135, -0.387 | -0.060, -0.564 | -0.488, -0.554 |
| `power_mw` | 15.635 | 14.355 | 17.746 |
| `settle_ns`, `step_settle_ns`, `tracking_worst_ps` | 50.0, 30.0, 0.59 | 40.0, 20.0, 0.87 | 50.0, 20.0, 0.47 |
| `settling_locked`, `locked` | 1, 1 | 1, 1 | 1, 1 |
| `full_loop_minutes` | 110.5 | 98.0 | 113.7 |
| `cpu_s`, wall | 1713.2 s, 1546 s | 1649.1 s, 1469 s | 1802.3 s, 1639 s |

CPU of each corner's runs: tt: trim 44 s, detector 63 s, tuning 476 s, in-lock 1020 s, settling 111 s, model 0.1 s; ss: trim 49 s, detector 78 s, tuning 511 s, in-lock 904 s, settling 107 s, model 0.1 s; ff: trim 65 s, detector 80 s, tuning 519 s, in-lock 1049 s, settling 89 s, model 0.1 s. No in-lock deck crashed ngspice in that run.
