# Closed loop

The `loop` bench (`benches/loop.py`) closes the PLL at one corner on the
schematic of every analog block, with the loop logic in Icarus through
`d_cosim`. signoff runs it at tt, ss and ff and passes the corner's model
header and the blocks' netlist. Every control line of the IP is driven by a
kit standard cell, the reference reaches the IP through 50 Ω and a `buf_2`,
and `clk_out` carries 150 fF.

The bench uses the specification's two-run form, which serves where a whole
loop on transistors would take over 30 CPU minutes a corner. It prints the
projection of a whole loop of 200 reference cycles as `full_loop_minutes`,
the in-lock run's CPU time a reference cycle times 200, and stops with an
error if the projection is 30 minutes or under, because the whole loop must
then be run instead. Note that the projection follows the machine's load. At tt it read 28.1 minutes in the run below, outside CI, so the bench
stopped there with that error, and 110.5 minutes inside the CI run of c3e0c9e
named in the README, on an in-lock deck of the same form.

## Runs

The bench makes its transients two at a time, each in its own ngspice
process, and prints a comment line as each run starts and ends, with its
CPU and wall time.

| Order | Run | Circuit | Result used |
|---|---|---|---|
| 1 | block fits | the `model` bench's own block runs (`block_fits` in `benches/model.py`), in the folder `fits` of the run | the ring's window of vreg and the regulator's settled law under the ring's load, which give the trim code (the code whose vreg lies nearest the window's middle), the band of the tuning run, and the model's parameter file for the agreement run |
| 1 | detector | `tspc_div4`, `tspc_div2` and the detector, `d3` from a kit `buf_2` standing in for the ring's restorer, run so that `fb` walks past `ref` by 2.5 ps a cycle from 20 ps, placed at 30 ns because no tank or ring has to start | the skew at which the decision flips behind the dividers' own `fb` and `fbb`, and the delay of the reference buffer |
| 2 | tuning | the whole analog top at fixed codes at the fit's band: fine codes 88 and 40 and the dither units | fine preset, fine step, dither step with its sign, amplitude, build-up |
| 3 | in-lock | every analog block on transistors and the logic, 20 reference cycles | count, correction sign and size, power, the record for the agreement run |
| 3 | settling | behavioural DCO and dividers fitted to the tuning run, the detector on transistors and the logic, 640 reference cycles | acquisition, step recovery, lock and tracking |
| 4 | model agreement | the model fitted by the block fits, in Icarus | `agreement_pct` (`doc/model.md`) |

The fit's DCO deck has the tank, banks, buffers and ring but not the
regulator and the rest of the top, so its preset for 2.4 GHz can lie a few
fine units from the top's. The tuning run therefore reads the preset on the
whole top, at the fit's band only. When the preset falls outside codes 24 to
104, which leave room for the acquisition gear's kick and integral on both
sides, the run moves one band and reads again, once. The fit's own choice
had once left the preset at code 7, where the sigma-delta's input assertion
fired at every edge, because the fit had read bands 19 to 21 only and its DCO
deck lacks the regulator and the rest of the top.

The tuning run starts with the ring supply at the chosen code's settled level,
and the in-lock run at the regulator's own operating point. The trim search
itself stays with the logic. The fit's window and law stand in for it, as
the trim run of `benches/trim.py` did before, with the same rule for the code.

## In-lock run

The in-lock run is one transient on transistors:
- A reset pulse and two reference pulses take the logic through reset while
  the DCO builds up and the ring and dividers start. The logic holds the
  preset code. The TSPC dividers are held by the IP's `div_reset` until the
  first reference pulse falls, where the logic's clock rises, through a kit
  `buf_1` that stands in for the sequencer's flop.
- At 200 ns the transient stops. The control block finds the last `fb`
  edge, places the next reference train so that `fb` lags the detector's
  balance point by 30 ps, and resumes. The `fb` period comes from the tuning
  run's frequency at the preset. The wait is set by the start of the tank
  and the ring: with vreg at the regulator's operating point, the ring pulls
  it about 120 mV down as it starts, and it comes back with an overshoot that
  decays until about 170 ns at tt, while the ring's lock phase follows it
  (`doc/notes/loop-agreement-latency.md`).
- After twelve edges the reference steps 30 ps later, which puts `fb` about
  30 ps ahead of the balance point, and twelve more edges follow. The
  acquisition gear pulls in about 6 ps a cycle at ss, and the static
  dividers' latency lets the walk overshoot once past the limit band there,
  so ten edges left too little room to show the error held inside the limit
  cycle (`doc/notes/loop-inlock-ss-overshoot.md`).

We tried placing the reference from the run's own last three `fb` periods
before the placement instead, with the placement at 100 ns. At tt they ran 18 ps a period shorter than the next
two, and `fb` started 67.6 ps late instead of 30 ps (`signoff sim
signoff/pecsamp.toml loop --corner tt`, schematic), so the tuning run's
period stayed. The run also prints the DCO frequency at the preset that its
own `fb` showed over the three periods up to the first placed edge
(`inlock_f_preset_ghz`), which the agreement run starts from.

This is the cheapest form we found that shows the correction from both sides
in one run. Separate runs for the two sides would each pay for the operating
point and the start-up again. The first 200 ns cost about a third of the
run's CPU time. They cannot be cut short while vreg and the ring settle as
above, and the run has no state to start from other than its operating point.

The balance point is the detector run's, taken behind the transistor
dividers, because the detector flips at a skew that depends on the edge it
sees. The run prints its own balance point from its decisions as a check.

Only the fine lines within 16 codes of the preset are driven by inverters
from the logic. The others are held by `conb_1` tie cells at the level the
logic gives them, which saves some 190 devices. In 24 cycles the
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
balances about 10 ps earlier on it. The errors of this run are therefore
taken against the balance point of its own decisions, the skew that the
fewest decisions disagree with (`settling_disagree` counts them).

The run is locked when the error settles inside ±10 ps and stays there to the
end, the lock flag is high at the end, the gear has shifted, and 30 or more
cycles in the tracking gear stay inside ±10 ps. Acquisition and the step are
judged on their own parts of the record: `settle_ns` runs from the first
active edge to the last entry into ±10 ps before the step, and
`step_settle_ns` from the step to the last entry before the gear shift.
`tests/test_loop_measure.py` holds the judge to known records: a locked one
with known settling times, and ones with an 11 ps error in tracking, without
a gear shift and with `lock` low at the end, each of which must fail.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | 1 when the settling run is locked and the in-lock run passes |
| `trim_code`, `fit_band` | block fits | trim code of the loop runs and the fit's band |
| `band`, `fine_preset`, `f_preset_ghz` | tuning | band, preset and the frequency there on the whole top |
| `inlock_f_preset_ghz` | in-lock | DCO frequency at the preset from the run's own `fb` before the first placed edge |
| `inlock_start_late_ps`, `inlock_start_early_ps` | in-lock | error at the first edge of each half |
| `inlock_moves_late`, `inlock_moves_early`, `inlock_wrong_moves` | in-lock | judged code moves on each side, and those that went the wrong way |
| `inlock_settled` | in-lock | 1 when both halves fall into the limit cycle (`inlock_limit_band_ps`) |
| `inlock_gain_ratio` | in-lock | fitted correction gain over the tuning run's |
| `inlock_own_balance_ps` | in-lock | balance point of the run's own decisions, a check on `detector_balance_ps` |
| `inlock_code_low`, `inlock_code_high` | in-lock | range of the logic's thermometer count |
| `power_mw` | in-lock | supply power of the analog blocks and the coil's centre tap over the 24 cycles |
| `detector_balance_ps` | detector | `fb` after the `ref` pin at which the decision flips |
| `settling_balance_ps`, `settling_start_ps` | settling | balance point of the run's decisions, and the start error against it |
| `settle_ns`, `step_settle_ns` | settling | acquisition from the start error, and recovery from the 20 ps step |
| `gear_shift_cycle`, `tracking_cycles`, `tracking_worst_ps` | settling | first cycle in the next gear, cycles in tracking and the largest error there |
| `agreement_pct` and the figures beside it | model agreement | `doc/model.md` |
| `full_loop_minutes` | in-lock | projected CPU time of the whole transistor loop |
| `cpu_s` | all | CPU time of the bench's own simulations |

The block fits also print the `model` bench's own DCO figures
(`fine_step_khz`, `dither_step_khz`, `fine_fast_share`, `fine_rail_tau_ns`),
which come from the fit's DCO deck and not from the tuning run.

## Dither sign

`make loop-dither-sign` runs the block runs and the settling run at tt with
the measured dither step inverted. A loop whose dither units act against the
bank still locks in acquisition, so only the tracking gear shows it. The
target fails unless the settling run loses lock. It was last run before the
block fits replaced the trim and band runs: with the dither step inverted the
error took 240 ns to settle, the step 2.79 µs, the gear never shifted and
`settling_locked` was 0 (behavioural settling run, 553 CPU seconds). It has
not been run again since.

## Results

The figures below come from the `loop` bench in the CI run of commit 2667bea
(`signoff run signoff/pecsamp.toml -j 6` on 8 cores, the three corners side
by side with other benches) and the schematic of every block. The settling
run has the behavioural DCO and dividers, and the agreement figure compares
the model fitted in the same run with the in-lock run. The README's table
holds the rows' figures from the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim code (window of vreg that divides by three) | 35 (1.0953 to 1.2541 V) | 41 (1.2172 to 1.3912 V) | 29 (1.0032 to 1.1372 V) |
| `fit_band`; `band`, `fine_preset` | 18; 18, 43 | 26; 27, 28 | 7; 7, 49 |
| `f_preset_ghz`, `inlock_f_preset_ghz` | 2.399962, 2.399604 | 2.400039, 2.399648 | 2.399912, 2.399589 |
| `detector_balance_ps`, `inlock_own_balance_ps` | 62.49, 60.97 | 87.91, 86.16 | 50.13, 50.60 |
| `inlock_start_late_ps`, `inlock_start_early_ps` | 33.4, −39.2 | 33.3, −34.2 | 32.6, −35.5 |
| `inlock_moves_late`, `inlock_moves_early`, `inlock_wrong_moves` | 7, 8, 0 | 6, 11, 0 | 8, 5, 0 |
| `inlock_settled`, `inlock_gain_ratio` | 1, 1.019 | 1, 0.981 | 1, 1.004 |
| `power_mw` | 15.887 | 14.603 | 18.015 |
| `settle_ns`, `step_settle_ns`, `tracking_worst_ps` | 30.0, 20.0, 1.58 | 20.0, 20.0, 0.66 | 30.0, 30.0, 0.39 |
| `settling_locked`, `locked` | 1, 1 | 1, 1 | 1, 1 |
| `agreement_pct` (late half, early half) | 2.4 (1.6, 2.4) | 23.7 (23.7, 20.8) | 6.6 (5.3, 6.6) |
| `full_loop_minutes` | 52.4 | 68.8 | 77.0 |
| `cpu_s`, wall | 1072.9 s, 875 s | 1050.1 s, 868 s | 1074.3 s, 850 s |

CPU of the runs at tt: block fits 410 s (the fine-step run of
`benches/fb_response.py` among them), detector 38 s beside them, tuning
72 s, in-lock 507 s, settling 44 s beside it, model 0.3 s. No in-lock deck
crashed ngspice. The agreement row is missed at ss
(`doc/notes/loop-agreement-latency.md`).
