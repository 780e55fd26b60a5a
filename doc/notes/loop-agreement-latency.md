# Fitted model leads the transistor loop by about half a cycle

With the agreement run on the `model` bench's fitted parameters and the
records compared edge by edge, the fitted model read 30.4% at tt against the
row's 20% (late half 30.4%, early half 11.2%, in-lock run of `signoff sim
signoff/pecsamp.toml loop --corner tt` on the schematic). Over the first three
intervals of the late half the transistor error fell 3.3, 1.5 and 1.2 ps less
than the model's, so the model crossed the balance point an edge early.

## Cause

The in-lock run was placed while the regulator was still settling. The ring's
start pulls `vreg` about 120 mV down, and it comes back with an overshoot of
6 mV at 90 ns that decays until about 170 ns. The ring's lock phase follows
its detuning, so `fb` slipped against the tank while `vreg` fell back. In a
run of the analog top with the codes held (band 18, fine 43, trim 37, the
in-lock run's start and the recorded run's cells, the held deck of
`benches/fb_response.py` run on to 400 ns), the fb period exceeded
the tank's 24 periods by 1.4, 2.2, 2.1, 1.6, 1.0 and 0.5 ps in the six
cycles from 100 ns, about 9 ps in all for 5.5 mV of `vreg`, while the tank's
frequency moved by less than 10 kHz. From 180 ns on the excess stays below
0.1 ps a cycle. The agreement figure takes out a drift that is constant over
the record, not one that dies away over its first half. Over the three
cycles from 110 ns the slip came to 5.9 ps, against the 6.0 ps by which the
transistor record fell short of the model there.

The code step itself was then measured on the same top (`benches/fb_response.py`,
8 fine units at 206 ns against a run with the codes held). The tank takes
the step at once (0.11 ps short of its settled slope). The ring's output
falls behind the DCO's phase by 0.59 ps, reached with a time constant of
2.3 ns, for a step of 1.515 MHz, which is 0.389 ps a MHz. The fitted model's
ring had no such lag, so after each change of 16 codes in the limit cycle
the model moved about 1 ps more than the transistors.

## Fix

- The in-lock run is placed at 200 ns (`PLACE_AT` in `benches/loop.py`).
  The run is 100 ns longer, about 85 CPU s more at tt.
- The model's ring follows its detuning with a lag per MHz and a time
  constant (`lag_per_mhz`, `lag_tau` in `model/div3_model.sv`), fitted at the
  corner by `benches/fb_response.py`. The agreement testbench waits 100 ns
  after it sets the model's DCO, so that the lock phase has settled before
  the fb period is read for the placement.

## Attempts

Each figure is the model run on a tt in-lock record on the schematic, with
the block fits of the same loop bench run (`make loop-agreement-alterations`
for the recorded runs).

| In-lock record | Model | `agreement_pct` (late, early) | ×1.25 | sign reversed | one more cycle |
|---|---|---|---|---|---|
| placed at 100 ns | as fitted, no lag | 30.4 (30.4, 11.7) | 49.1 | 364.8 | 47.4 |
| placed at 100 ns | with the ring's lag | 29.7 (29.7, 24.0) | 47.9 | 362.7 | 47.7 |
| placed at 200 ns | as fitted, no lag | 19.1 (7.2, 19.1) | 39.8 | 524.2 | 83.1 |
| placed at 200 ns | with the ring's lag | 7.5 (5.2, 7.5) | 61.4 | 521.1 | 82.2 |

Earlier forms of the figure, on the record placed at 100 ns:
- The walk and one edge past the crossing, each half's error change from its
  first compared edge: 18.1%, where a model with one more cycle of latency
  read 19.4%, so the figure could not tell them apart.
- Both halves over every edge, against the detector run's balance point:
  26.3%.
