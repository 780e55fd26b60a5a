# Fitted model leads the transistor loop by about half a cycle

With the agreement run on the `model` bench's fitted parameters and the
records compared edge by edge, the fitted model read 30.4% at tt against the
row's 20% (late half 30.4%, early half 11.2%, in-lock run of `signoff sim
signoff/pecsamp.toml loop --corner tt` on the schematic). Over the first three
intervals of the late half the transistor error fell 3.3, 1.5 and 1.2 ps less
than the model's, so the model crossed the balance point an edge early.

## Cause

Two faults of the transistor run and one gap of the model, in the order of
their weight.

The in-lock run was placed while the regulator was still settling. The ring's
start pulls `vreg` about 120 mV down, and it comes back with an overshoot of
6 mV at 90 ns that decays until about 170 ns. The ring's lock phase follows
its detuning, so `fb` slipped against the tank while `vreg` fell back. In a
run of the analog top with the codes held (band 18, fine 43, trim 37, the
in-lock run's start and the recorded run's cells, the held deck of
`benches/fb_response.py` run on to 400 ns), the fb period exceeded the
tank's 24 periods by 1.4, 2.2, 2.1, 1.6, 1.0 and 0.5 ps in the six cycles
from 100 ns, about 9 ps in all for 5.5 mV of `vreg`, while the tank's
frequency moved by less than 10 kHz. From 180 ns on the excess stays below
0.1 ps a cycle. The agreement figure takes out a drift that is constant over
the record, not one that dies away over its first half. Over the three
cycles from 110 ns the slip came to 5.9 ps, against the 6.0 ps by which the
transistor record fell short of the model there.

The in-lock run's logic set the bank 1 ns late. `d_cosim` holds its outputs
for 1 ns unless told otherwise, so the bank lines switched 6.07 to 6.09 ns
after each reference edge, where the model's logic sets its bank 5.01 ns
after it. Each change of 16 codes in the limit cycle therefore moved the
transistor fb about 1.3 ps less than the model's in the next interval, and
in the early half of a run placed at 200 ns one decision came out the other
way.

The ring's lock phase also follows the DCO's own steps, which the model's
ring did not. `benches/fb_response.py` steps the fine bank by 8 units on the
analog top against a run with the codes held. The tank takes the step at
once (0.11 to 0.13 ps short of its settled slope), and the ring's output
falls behind the DCO's phase by about 0.6 ps for the 1.515 MHz step with a
time constant of 2.3 to 2.9 ns.

## Fix

- The in-lock run is placed at 200 ns (`PLACE_AT` in `benches/loop.py`).
  At tt it took 430 CPU s, against 259 s placed at 100 ns on the cells of
  the first run, and `full_loop_minutes` still comes from its cost a cycle
  (71.2 minutes).
- The in-lock run's `d_cosim` holds its outputs 10 ps, as long as the input
  bridge. The settling run keeps 1 ns, because with 10 ps Icarus' shim
  reported 357 time reversals on its 200 ps steps and the run failed.
- The model's ring follows its detuning with a lag per MHz and a time
  constant (`lag_per_mhz`, `lag_tau` in `model/div3_model.sv`), fitted at the
  corner by `benches/fb_response.py`. The agreement testbench waits 100 ns
  after it sets the model's DCO, so that the lock phase has settled before
  the fb period is read for the placement.

## Attempts

Each figure is the model run on a tt in-lock record on the schematic, with
the block fits of the same loop bench run, in the form that `make
loop-agreement-alterations` uses.

| In-lock record | Model's ring | `agreement_pct` (late, early) | ×1.25 | sign reversed | one more cycle |
|---|---|---|---|---|---|
| placed at 100 ns, logic 1 ns | no lag | 30.4 (30.4, 11.7) | 49.1 | 364.8 | 47.4 |
| placed at 100 ns, logic 1 ns | 0.389 ps/MHz, 2.28 ns | 29.7 (29.7, 24.0) | 47.9 | 362.7 | 47.7 |
| placed at 200 ns, logic 1 ns | no lag | 19.1 (7.2, 19.1) | 39.8 | 524.2 | 83.1 |
| placed at 200 ns, logic 1 ns | 0.389 ps/MHz, 2.28 ns | 7.5 (5.2, 7.5) | 61.4 | 521.1 | 82.2 |
| placed at 200 ns, logic 1 ns, later cells | 0.414 ps/MHz, 2.79 ns | 54.7 (5.1, 54.7) | 32.9 | 448.0 | 66.5 |
| placed at 200 ns, logic 10 ps, later cells | no lag | 5.0 (5.0, 5.0) | 39.8 | 365.0 | 42.7 |
| placed at 200 ns, logic 10 ps, later cells | 0.391 ps/MHz, 2.91 ns | 2.9 (2.7, 2.9) | 37.1 | 362.4 | 45.4 |

The first four rows are on the cells of the run that first read 30.4%. The
fifth is on cells with the ring's new level shifter, and the last two also
with a new `tspc_div4`. The lag figures come from `benches/fb_response.py`
on the same cells, a step at 206 ns for the first four rows and at 106 ns
for the others. The last row is the loop bench run at tt with every fix
(`signoff sim signoff/pecsamp.toml loop --corner tt`, 864.9 CPU s, 678 s of
wall time), and `make loop-agreement-alterations` on its recorded run reads
3.0%, 37.1%, 362.4% and 45.4%. The same bench read 5.5% at ff (late half
5.5%, early half 2.2%). At ss it gave no figure, because the ring left its
divide-by-three lock at about 100 ns, before the placement.

Earlier forms of the figure, on the record placed at 100 ns:
- The walk and one edge past the crossing, each half's error change from its
  first compared edge: 18.1%, where a model with one more cycle of latency
  read 19.4%, so the figure could not tell them apart.
- Both halves over every edge, against the detector run's balance point:
  26.3%.

## ss and ff with the static dividers

With both dividers built from static flops and `tspc_div4` on the falling
edge of `d3`, the same bench at ss and ff (`signoff sim
signoff/pecsamp.toml loop --corner ss` and `--corner ff`, schematic) reads:

| In-lock halves | tt | ss | ff |
|---|---|---|---|
| 10 edges | 2.5% | 28.8% (late half; the in-lock run did not settle) | 9.1% |
| 12 edges | 3.0% | 37.8% (late half) | 25.8% (late half) |

At ss the transistor error does not move over the first interval after the
acquisition gear's kick (32.6 to 32.6 ps), where the model's falls by 1.5 ps,
and 0.7 ps less in the next. The transistors then cross the balance point one
edge later than the model, and from there the two limit cycles run out of
step, which the edge-by-edge figure counts in full. The ring's fitted lag at
ss (0.475 ps a MHz, 3.0 ns) accounts for about 0.7 ps of the 2.2 ps, so a
slower part of the response after the first kick is still missing from the
model. Not mended: the row stands in `signoff/pending`.
