# Feedback divider

The divider brings the DCO's 2.4 GHz down to the 100 MHz feedback clock in
three steps. The injection buffer `injbuf` and the ring `div3` divide by three
on the regulated supply `vreg`. `tspc_div4` divides the ring's 800 MHz by four
into the Gray-coded state `ph1 ph0`, and `tspc_div2` divides `ph0` by two into
`fb` and `fbb`. Both TSPC blocks run from 1.8 V and have an active-high reset.

## Ring and injection buffer

`div3` is a three-stage ring of nfet_01v8_lvt drivers (W = 1 µm, L = 0.3 µm)
with pfet_01v8_lvt loads (W = 0.92 µm, L = 0.7 µm). The three load gates are
tied together at `g` and pulled down at 2.4 GHz by the injection, so the loads
act as the common-mode synchronizer of "Design and Modeling of CMOS Circuits
for Low-Power Millimeter-Wave Frequency Synthesizers", section 2.3. The
fundamentals of the three phases cancel in the common mode and their third
harmonics add, so the ring is pulled into step at a third of the input. `g`
is AC-coupled from `inj` through 100 fF of cap_mim_m3_1 and held at `vss` by
about 26 kΩ of res_xhigh_po, which gives the loads a full `vreg` of gate
drive. The trim code moves the ring's free-running rate through `vreg`.

Node `n1` drives the level restorer: an lvt inverter on `vreg`, a
cross-coupled level shifter on 1.8 V and the `d3` driver. Nodes `n2` and `n3`
carry copies of the restorer input and of the level-shifter gates, so the
three phases are loaded equally.

`injbuf` couples the tank node `tp` through 50 fF into an lvt inverter on
`vreg`, self-biased at its trip point by about 150 kΩ. The `tn` side is the
same inverter loaded by a copy of the `div3` input, so both tank nodes see
the same load.

## TSPC dividers

Both blocks use a positive-edge flop made of a non-precharged TSPC P-latch and
N-latch, because the precharged flop dips its output at every clock edge at
which it holds a one, and `ph0` clocks `tspc_div2`. In `tspc_div4` the two
flops form a Johnson ring, and on successive rising edges of `clk` the state
`{ph1, ph0}` steps through 00, 01, 11 and 10. `tspc_div2` toggles on the
rising edge of `ph0`. Its phase splitter drives `fb` from an inverter and
`fbb` from a transmission gate of about the same delay.

While `rst` is high, `tspc_div4` holds `ph0 = ph1 = 0` and `tspc_div2` holds
`fb` low. The reset pulls the N-latch node of each `tspc_div4` flop low and
cuts its pull-up, and in `tspc_div2` it holds the master low and pulls the
flop state low. Nothing fights the reset devices, so the state is held with
the clock running or stopped. After release, the first `ph0` edge comes at
the next rising edge of `clk`, or at once if `clk` is high, and the first
`fb` edge is a rising one on that `ph0` edge. The logic must release `rst` on
a reference edge before acquisition.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| `injbuf` | `vreg`, `vss` | supply | regulated supply |
| | `tp` | in | tank node |
| | `tn` | in | tank node, matched dummy input |
| | `inj` | out | to the `div3` load gates |
| `div3` | `vreg` | supply | ring, restorer input and dummies |
| | `vdd`, `vss` | supply | level shifter and `d3` driver, 1.8 V |
| | `inj` | in | from `injbuf` |
| | `d3` | out | 800 MHz CMOS |
| `tspc_div4` | `vdd`, `vss` | supply | 1.8 V |
| | `clk` | in | `d3` |
| | `ph0`, `ph1` | out | Johnson state, 200 MHz |
| | `rst` | in | active high, holds `ph0 = ph1 = 0` |
| `tspc_div2` | `vdd`, `vss` | supply | 1.8 V |
| | `clk` | in | `ph0` |
| | `fb`, `fbb` | out | 100 MHz and its complement |
| | `rst` | in | active high, holds `fb` low |

## Divider bench

The `divider` bench (`benches/divider.py`) runs the bias, the regulator, the
injection buffer, the ring and `tspc_div4` together. The tank nodes are driven
with 0.55 V peak a side through 140 Ω, about half the tank's parallel
resistance, and `ph0` and `ph1` carry the `tspc_div2` clock input and logic
inputs. Every run uses 17 points a cycle of the input, which is 51 a cycle of
the ring.

A divider state is judged on the last 10 ns of a window:

- `third` when the ring node `n1` runs at a third of the input within 0.2%
  and `d3` within 2%, with every interval within 3%;
- `island` when `n1` runs at two thirds of the input, which the restorer can
  hide by dropping every other cycle;
- `none` otherwise.

A rising edge of `n1` is its crossing of vreg/2 on a swing that comes from
below 0.4 of vreg and goes on above 0.6. Near the lower end of the plateau the
node carries a shoulder between about 0.46 and 0.58 of vreg that crosses the
middle once more a cycle, and a plain crossing count took such a ring for one
held at two thirds (`doc/notes/divider-ring-shoulder.md`). A ring held at two
thirds swings fully in both of its cycles and is still counted.

The bench makes these runs in order:

1. A coarse pass up the codes 0, 4, 8 and so on to 63, 20 ns each, in one
   transient, so the regulator carries the running ring from code to code.
2. A fine pass up one code at a time, 30 ns each, from ten codes below the
   lowest coarse code that divides to ten codes above the highest. The pass
   is extended downwards by four codes or upwards by eight while either of
   the two codes at an end still divides, so it always ends with two failing
   codes past each end of the plateau. The regulator trails a fast staircase
   by several codes, which is why the fine pass starts well below the coarse
   plateau. After a four-code step the ring often fails to lock at codes
   where a one-code walk holds it, so the fine plateau can end well above
   the coarse one (eight codes above at tt and ten at ss). Each code is held for 30 ns, because at 20 ns the
   dips of `vreg` where several trim bits change at once broke the ff
   plateau into pieces.
3. If a code on the island has not been judged by a one-code walk, one more
   pass up one code at a time across such codes, from seven codes below the
   first, so that `island_codes` counts every island code.
4. Lock tests at the trim code, each a run from the operating point, with
   70 ns at one input rate and the last eight ring periods judged. Each edge
   is tried at the row's own limit (2.28 and 2.52 GHz) and 5% further, and
   the first failure is bisected once. An edge that still locks 5% past the
   limit is printed there, so the figure is a bound.
5. At nominal corners, a lock test at 2.4 GHz at the other temperature end of
   the corner's process and supply (both ends at tt), with the trim code
   unchanged.

A mismatch sample makes the same runs without the island pass and the
temperature test, so it prints neither `island_codes` nor `drift_hold`. No
row reads either of them in a sample.

The trim code is the middle of the longest run of codes that divide by three
in the fine pass, the lower one when the run has an even length. Only upward
steps are used, as in the logic's first pass, because the regulator only
sources current and only the ring's 0.2 mA pulls `vreg` down.

Every run starts from an operating point with `tspc_div4` held in reset until
1 ns and with `vref` and `vreg` as nodesets. The default search ends at many
codes in a false solution with `vref` near 1.2 V, which the reference filter
would take microseconds to leave. A run whose `vref` starts outside 0.45 to
0.75 V, or whose search failed, is repeated with the next of three searches
(`noopiter gminsteps=20`, `gminsteps=40`, `noopiter`), starting with the one
that worked last, and the bench fails when all three do. A singular matrix
met inside a completed source-stepping search is accepted. The transient
search that ngspice tries after a failed search is cut to 2 ns with
`optran`, which must come before the `option` line or it changes the search.

The bench watches the log of each run and ends the run as soon as the
search has failed (a singular matrix followed by failed source stepping) or
the initial solution has `vref` outside 0.45 to 0.75 V. Both show within
about a second, and either would void the run at its end. In mismatch
samples at tt the first two searches often fail at one code, and before the
watch each failed attempt cost a whole staircase or lock test.

signoff passes a mismatch sample to a command bench as a model header with
`MC_MM_SWITCH=1` and its own seed, and sets `SIGNOFF_SEED`. Every run of the
bench has the same elements in the same order, so the sample draws the same
devices in each. The bench prints the spread of the three ring drivers'
threshold shifts (`ring_vth_spread_mv`), stops when a sample has no spread,
and stops when a later run of the same sample sees other shifts than the
first.

| Figure | Meaning |
|---|---|
| `trim_code` | middle of the plateau |
| `plateau_low`, `plateau_high` | ends of the plateau |
| `plateau_below`, `plateau_above` | codes from the trim code to each end of the plateau |
| `range_below`, `range_above` | codes from the trim code to code 0 and to code 63 |
| `vreg_v` | ring supply at the trim code in the fine pass |
| `lock_low_ghz`, `lock_high_ghz` | lowest and highest input that locks at the trim code (rows `div_low`, `div_high` and their mismatch rows) |
| `drift_hold` | 1 when 2.4 GHz divides by three at the other temperature end (row `div_drift_stretch`) |
| `island_codes` | codes at which the ring runs at two thirds of the input |
| `ring_vth_spread_mv` | spread of the ring drivers' threshold shifts |
| `runs`, `cpu_s` | ngspice runs and their CPU time |

## Results

All figures are from the schematic, printed by the `divider` bench through
`signoff sim signoff/pecsamp.toml divider --corner CORNER --samples 0 -j 1`,
with the replica reference of `doc/supply.md` and the 7.3 mV trim step.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim code | 29 | 39 | 21 |
| Plateau that divides by three | 17 to 42 | 22 to 57 | 11 to 32 |
| Codes to the plateau ends, below and above | 12, 13 | 17, 18 | 10, 11 |
| Codes to the range ends, below and above | 29, 34 | 39, 24 | 21, 42 |
| `vreg` at the trim code | 1.133 V | 1.291 V | 1.018 V |
| `vreg` at code 63 in the coarse pass | 1.386 V | 1.466 V | 1.320 V |
| Lowest locked input (row `div_low`, at most 2.28 GHz) | at most 2.166 GHz | at most 2.166 GHz | at most 2.166 GHz |
| Highest locked input (row `div_high`, at least 2.52 GHz) | at least 2.646 GHz | at least 2.646 GHz | at least 2.646 GHz |
| 2.4 GHz divides by three at the other temperature end (`div_drift_stretch`) | 1 (−40 and 125 °C) | 1 (−40 °C) | 1 (125 °C) |
| Codes with the ring at two thirds of the input | 0 | 0 | 0 |
| ngspice runs, CPU time | 8, 269 s | 7, 276 s | 7, 229 s |

Both edges locked 5% past their limits at every corner, so every lock figure
is a bound. The trim codes of the three corners now lie within 18 codes of
each other, against 21 before, and every plateau keeps at least six codes to
either end of the range. At ff the ring ran at two thirds of its input at 18
codes with the previous reference, and at none now. The CPU times were taken
with other benches running beside them.

Two mismatch samples at tt (`--samples 2`) gave a spread of the ring drivers'
threshold shifts of 30.2 and 13.1 mV, trim codes 31 and 29, plateaus 18 to 45
and 16 to 43, and locked at 2.166 and 2.646 GHz in both, at 164 and 182 s of
CPU time. The rows ask for four samples, and samples 3 and 4 were not run. The
whole run, nominal tt and both samples, took 534 CPU seconds.

At the crossings, from the schematic, from `signoff sim benches/crossings.toml
divider --corner CORNER --samples 0 -j 1`:

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| Trim code | 38 | 18 | 22 | 31 |
| Plateau that divides by three | 25 to 51 | 6 to 30 | 9 to 36 | 21 to 42 |
| `vreg` at the trim code | 1.225 V | 1.076 V | 1.286 V | 1.008 V |
| `div_low`, `div_high` | at most 2.166, at least 2.646 GHz | at most 2.166, at least 2.646 GHz | at most 2.166, at least 2.646 GHz | at most 2.166, at least 2.646 GHz |
| `div_drift_stretch` | 1 | 1 | 1 | 1 |
| Codes with the ring at two thirds of the input | 0 | 0 | 0 | 0 |
| CPU time | 201 s | 192 s | 200 s | 235 s |

Over the seven corners the trim codes lie between 18 and 39, and the
plateaus between codes 6 and 57. At `ff_passives_high` the ring ran at two
thirds of its input at 13 codes with the previous reference.

The trim law is not monotonic where several trim bits change at once. After
the step from code 31 to 32, `vreg` sits 36 mV below code 31 at ff, 38 mV at
tt and 33 mV at ss, and at ss code 33 is still below code 31. Every one of
these codes still divides by three.

## Bench CPU time

We cut the bench's CPU time as follows. Every judged figure is still found
in the same way, with fewer lock tests.

- 17 points a cycle of the input instead of 25, which still gives 51 a
  cycle of the ring. On the same cells every code kept its state at tt, and
  at ss all but code 49 above the plateau. `vreg` moved by 3 mV on average,
  and every lock test kept its verdict. Code 21 at ff, above, divided in one
  run at 17 points and not at 25 over the same walk, and its ring rate
  differed by 0.03%. A coarse pass at ff needs 23% fewer Newton iterations
  than at 25 points.
- Lock tests stop 5% past each limit and bisect a failure once, which
  leaves four tests where there were up to nine.
- The fine pass runs on to ten codes above the coarse plateau and extends
  by eight codes, which saves runs that each restarted the regulator.
- The island pass skips island codes that a one-code walk has already
  judged, which removes it at tt, and mismatch samples leave it out.
- A run whose search has failed is ended at once.

Through signoff, on a less busy machine, the bench before these changes took
245, 252 and 273 s at tt, ss and ff and 243 s for sample 1. To compare on an
equally loaded machine, the bench before and after was run by hand side by
side on two cores, on the signoff model headers and cells of the runs above.

| Run | Time points before | after | CPU time before | after |
|---|---|---|---|---|
| tt | 136 600 | 60 000 | 275 s | 132 s |
| ss | 147 000 | 79 300 | 249 s | 147 s |
| ff | 148 700 | 91 600 | 220 s | 155 s |
| tt, mismatch seed 1 | 95 300 | 54 200 | 291 s | 116 s |

The time points before do not count the runs that a failed search voided,
which took two whole coarse passes in the sample. Hand runs do not get
signoff's ngspice settings, and they did not draw the same mismatch as
signoff's sample 1, whose threshold-shift spread was 10.0 mV against
19.2 mV by hand. At ff the island pass is 37% of the time points, and it
is what keeps ff the most expensive corner.

## Reset release

`benches/divider/reset.sp` clocks four copies of the two TSPC blocks with
800 MHz from inverters sized like the `div3` output driver, each a quarter of
a period later than the one before. `rst` comes from a source behind two
inverters sized like an inv_1 cell. It is low until 8 ns, so the dividers run
from whatever state they start in, high from 8 ns and released at 20 ns. The
deck is a hand run from the repository root after `make headers`, at tt.

| Figure | tt |
|---|---|
| Largest level of `ph0`, `ph1`, `fb` and of `vdd` minus `fbb` just before release | 0.04 mV |
| Release to the first rising edge of `fb`, over the four clock phases | 505 to 1169 ps |
| Release to the third rising edge of `fb`, less 20 ns | 241 to 1179 ps |
| `fb` period after release | 10.00 ns in every copy |

All figures are from the schematic. The spread of the third edge is three
quarters of a clock period, as the four phases give, so the `fb` phase after
release is known to within one period of `d3` (1.25 ns). The first edge of
the copy released while its clock was high comes 264 ps after the later ones
would place it, because the slave then evaluates from the reset state rather
than on a clock edge. It takes 41 s of CPU time.

## Block decks

The decks in `benches/blocks/` are hand runs from the repository root after
`make headers`, at tt. The header line can be changed to
`build/dev/header_ss.spice` or `build/dev/header_ff.spice` for the other
corners.

| Deck | Circuit | Prints |
|---|---|---|
| `div3_tb.sp` with `div3_dut.inc` | `injbuf` and `div3` on a DC `vreg` behind 5 Ω and 100 pF | free-running rate against `vreg`, lock edges at fixed `vreg`, currents, `d3` edges, `tp` input |
| `tspc_tb.sp` | both TSPC blocks at 800 MHz from an inv_2-sized driver | rates, Gray sequence, `fb` to `fbb` skew, delays, edges, currents |
| `tspc_fmax.sp` | the same at 0.8 to 4.0 GHz | the ratio at each rate |
| `tspc_edge.sp` | the same through 200 Ω with slow edges | the ratio at each edge rate |
| `tspc_cin.sp` | both TSPC blocks | clock input capacitance |

TSPC figures after the reset was added, from `tspc_tb.sp` on the schematic
at each corner (about 10 s of CPU each):

| Figure | tt | ss | ff |
|---|---|---|---|
| `ph0`, `ph1`, `fb` rate at `clk` = 800 MHz | 200, 200, 100 MHz | 200, 200, 100 MHz | 200, 200, 100 MHz |
| Gray steps with other than one bit changed, of 16 | 0 | 0 | 0 |
| `fbb` minus `fb` at the `fb` rising edge | −1.3 ps | 4.2 ps | −8.6 ps |
| `fbb` minus `fb` at the `fb` falling edge | 1.4 ps | 6.9 ps | −1.0 ps |
| `clk` to `fb` rising | 369 ps | 481 ps | 300 ps |
| `clk` to `fb` falling | 282 ps | 377 ps | 218 ps |
| `tspc_div4` supply current | 29.2 µA | 28.6 µA | 29.9 µA |
| `tspc_div2` supply current | 11.4 µA | 11.1 µA | 11.7 µA |

`tspc_fmax.sp` at ss still divides correctly at 2.4 GHz and fails at
3.2 GHz. The `div3_tb.sp` figures of the first cut were made with a supply
source in place of the regulator and were not run again after the bias and
regulator changed, so they are not given here.
