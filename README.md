# pecsamp

pecsamp is the 2.4 GHz sampling-clock PLL of the eight-way time-interleaved
pipelined ADC on our SKY130 mixed-signal chip. It is an integer-N bang-bang
digital PLL. An NMOS cross-coupled LC DCO runs at 24 times the 100 MHz
reference. Its first divider is a harmonic injection-locked three-stage ring
that divides by three, whose PMOS loads are also its common-mode synchronizer.
The ring runs from the IP's own regulator, and the regulator's trim code
centres the ring's lock range on 2.4 GHz. A divide-by-8 of two static
master-slave stages (`tspc_div4` and `tspc_div2`, named after their first
cut) brings the ring's 800 MHz to the 100 MHz feedback clock, a StrongARM
detector compares it with the reference, and the logic closes the loop on the
DCO's fine bank.

```
 ref 100 MHz ──────────┬──────────────────────────────┐
                       │                              │ clk (inverted ref)
                    ┌──▼───┐  bbpd_out   ┌────────────▼─────────────┐
          ┌────────►│ bbpd ├────────────►│ logic: PI filter,        │
          │ fb, fbb └──────┘             │ sigma-delta, thermometer,│
          │                              │ lock and gear            │
 ┌────────┴──┐  ┌───────────┐            └──┬──────────┬────────────┘
 │ tspc_div2 │◄─┤ tspc_div4 │◄─┐     band[4:0]   fine[127:0], dith[1:0]
 └───────────┘  └───────────┘  │ d3 800 MHz │          │
               ┌────────┐  ┌───┴──┐         │          │      trim[5:0]
   vreg ──────►│ injbuf ├─►│ div3 │◄─ vreg  │          │      ┌──▼──┐
               └───▲────┘  └──────┘      ┌──▼──────────▼──┐   │ ldo ├─► vreg
                   │ 2.4 GHz             │ dco_core       │   └─────┘
   coil (outside) ─┴─────────────────────┤ dco_coarse     │
               ┌────────┐                │ dco_fine       │   bias: vbn, vref
   clk_out ◄───┤ outbuf │◄───────────────┤                │
   (150 fF)    └────────┘                └────────────────┘
```

## Results

Every figure below comes from the CI run of `make test` (`signoff run
signoff/pecsamp.toml -j 6` on 8 cores) on a clean clone of commit 2667bea,
on the schematic of every block with junction areas and estimated
wire loads (the tank's as an itemised layout estimate). The corners are tt
(1.80 V, 27 °C), ss (1.71 V, 125 °C, high resistors and capacitors) and ff
(1.89 V, −40 °C, low resistors and capacitors). Model figures come from the
real-number model fitted at the corner by the `model` bench. Random jitter is
an estimate (ngspice has no periodic noise analysis). No block is drawn yet,
so nothing comes from an extracted layout.

| Row | Limit | tt | ss | ff | State | Bench | From |
|---|---|---|---|---|---|---|---|
| `dco_low`, lowest frequency | ≤ 2.34 GHz | 2.173 | 2.041 | 2.313 | met | `dco` | schematic |
| `dco_high`, highest frequency | ≥ 2.46 GHz | 2.63 | 2.49 | 2.781 | met | `dco` | schematic |
| `dco_low_margin`, with 1% for the tank's layout | ≤ 2.3166 GHz | 2.173 | 2.041 | 2.313 | met | `dco` | schematic |
| `dco_high_margin`, with 1% for the tank's layout | ≥ 2.4846 GHz | 2.63 | 2.49 | 2.781 | met | `dco` | schematic |
| `dco_overlap`, adjacent bands | ≥ 25% | 39.50 | 29.00 | 41.80 | met | `dco` | schematic |
| `dco_fine_step`, largest | ≤ 300 kHz | 242.8 | 207.5 | 275.3 | met | `dco` | schematic |
| `dco_fine_span` | ≥ 1.33 coarse steps | 1.649 | 1.402 | 1.713 | met | `dco` | schematic |
| `dco_oxide`, 1.8 V devices on the tank | ≤ 1.95 V | 1.666 | 1.58 | 1.765 | met | `dco` | schematic |
| `dco_monotonic` | 1 | 1 | 1 | 1 | met | `dco` | schematic |
| `dco_search_residual`, plus Kp | ≤ 64 fine steps | 52.40 | 59.50 | 48.40 | met | `dco` | schematic |
| `dco_fine_step_top`, top band alone | ≤ 300 kHz | 242.8 |  |  | met | `dco_step` | schematic |
| `div_low`, at the trimmed code | ≤ 2.28 GHz | 2.166 | 2.223 | 2.223 | met | `divider` | schematic |
| `div_high`, at the trimmed code | ≥ 2.52 GHz | 2.646 | 2.646 | 2.646 | met | `divider` | schematic |
| `div_low_mismatch`, 4 samples at tt | ≤ 2.28 GHz | 2.166 to 2.223 (all 4) | |  | met | `divider` | schematic |
| `div_high_mismatch`, 4 samples at tt | ≥ 2.52 GHz | 2.646 (all 4) | |  | met | `divider` | schematic |
| `div_oxide`, code 63 | ≤ 1.95 V | 1.845 | 1.839 | 1.938 | met | `divider` | schematic |
| `divider_islands` | 0 codes | 0 | 0 | 0 | met | `divider` | schematic |
| `div_drift_stretch` (stretch) | 1 | 1 | 1 | 0 | open (stretch, ff) | `divider` | schematic |
| `fb_release`, `fb` at 100 MHz after `div_reset`, 1.71 and 1.89 V at −40 and 125 °C | 1 | 1 (all 4) | 1 (all 4) | 1 (all 4) | met | `release` | schematic |
| `fb_release_ss`, the same at 1.71 V, 27 and 70 °C | 1 | | 1 (both) | | met | `release` | schematic |
| `spur_50m` | ≤ −42 dBc (stretch −45) | -58.36 | -58.49 | -58.93 | met | `spur` | schematic |
| `spur_100m` | ≤ −42 dBc (stretch −45) | -82.92 | -81.58 | -79.99 | met | `spur` | schematic |
| `ldo_ripple`, 20 mV at 1 MHz | ≤ 1 mV | 0.0824 | 0.396 | 0.0255 | met | `ldo` | schematic |
| `ldo_ripple_divides` | 1 | 1 | 1 | 1 | met | `ldo` | schematic |
| `bias_saturation`, smallest Vds − Vdsat | ≥ 0.1 V | 0.292 | 0.312 | 0.211 | met | `bias` | schematic |
| `bias_line`, `vref` against vdd | ≤ 50 mV/V | 31.00 | 33.68 | 30.23 | met | `bias` | schematic |
| `dj`, tracking limit cycle | ≤ 5 ps pp | 1.000 | 0.967 | 0.896 | met | `model` | model |
| `lock_time`, relock from ±1% | ≤ 20 µs | 14.90 | 16.31 | 15.74 | met | `model` | model |
| `bandwidth` (stretch) | 0.5 to 2 MHz | 1.338 | 1.414 | 1.367 | met | `model` | model |
| `model_temperature_relock` | 1 | 1 | 1 | 0 | open at ff | `model` | model |
| `rj`, 10 kHz to 50 MHz (estimate) | ≤ 1.5 ps rms (stretch 1.0) | 0.418 |  |  | met | `noise` | model, estimate |
| `lock_tt`, `lock`, loop on transistors | 1 | 1 | 1 | 1 | met | `loop` | behavioural settling run and schematic in-lock run |
| `power`, analog blocks in the loop | ≤ 35 mW | 15.89 |  |  | met | `loop` | schematic |
| `model_agreement`, phase step edge by edge | ≤ 20% | 2.4 | 23.7 | 6.6 | open at ss | `loop` | model against schematic |
| `logic_bench`, failures | 0 | 0 |  |  | met | `logic` | RTL around the model |
| `logic_trim_fail` | 1 | 1 |  |  | met | `logic` | RTL around the model |
| `reset_unknowns` | 0 | 0 |  |  | met | `reset` | RTL |
| `flow_violations`, `flow_setup`, `flow_hold` | 0, ≥ 0, ≥ 0 | not built | | | open | `flow` | |

A "≤" or "≥" divider figure is a bound, because the ring still locked at the
bench's test 5% beyond the row's limit. The divider bench found no trim code
that runs the ring at two thirds of its input at any corner, with the
trimmed code at 35, 41 and 31 and the plateau at codes 27 to 43, 32 to 49
and 27 to 36. The load gates
of the ring are divided down and `tspc_div4` is built from static flops, so
`div_oxide`, taken at code 63 over every 1.8 V device of `injbuf`, `div3` and
`tspc_div4`, is met with 12 mV to spare at ff. `div_drift_stretch` is missed
at ff: vreg at the trimmed code rises 84 mV from −40 to 125 °C there, while
the ring's window on a stiff supply is 1.000 to 1.125 V cold and 1.025 to
1.125 V hot (`make ring-temperature`, schematic; `doc/divider.md`). Cold start,
which is reported and not bounded, took 142.4, 189.4 and 163.8 µs in the
model at tt, ss and ff, with the sequencer's 40 µs wait for `vref` included.
The model bench also steps the die over the whole temperature range after
its relocks. At tt and ss the loop was tracking and locked again within
10 ps 13.2 and 14.4 µs after the step. At ff the trimmed code stays 1.1 mV
inside the model's window at 125 °C, the ring's lock phase steps by about
−178 ps at its window edge, and the tracking gear is still 75 ps off at the
end of the run, so `model_temperature_relock` is missed there
(`doc/model.md`, `signoff/pending`).

`d3` from the ring's level shifter is high for 46 to 54% of its period at
every point of the release rows, and `fb` runs at 100 MHz after the release
at all 14 (`doc/divider.md`).

All three planted faults were caught: the logic's (`logic_bench` fails), the
detector's output taken from the wrong latch node (`make bbpd-bench` prints
6 failures: both bisections never see the decision flip, and 4 of the 8
table rows give 1 where 0 is expected), and the fine unit's varactors at
twice their width (`dco_fine_step_top`, the top band alone at tt, reads
474.7 kHz; `make fault-model` shows the same slip moving `dj` to
2.117 ps and `bandwidth` to 2.574 MHz in the model at tt).

The random-jitter estimate now includes the ring's own device noise. In the
same run the DCO reads −81.1 dBc/Hz at 100 kHz and −121.3 dBc/Hz at 1 MHz
(`doc/noise.md`).

The `loop` bench uses the specification's two-run form, because the whole
transistor loop would take 52 to 77 CPU minutes a corner, projected from the
in-lock run's cost a cycle and the settling run's own cycles up to its gear
shift plus 30 in tracking. The settling run has behavioural DCO and dividers
fitted at the corner and the StrongARM detector on transistors. The in-lock
run has every block on transistors, is placed at 200 ns after the regulator
has recovered from the ring's start, and starts 30 ps late, then steps to
30 ps early, 12 edges each, against the balance point measured behind the
transistor dividers. The model, with the `model` bench's block fits of the
corner, is run on the same phase step, and the two records are compared edge
by edge. `doc/loop.md` gives both runs, and `doc/model.md` the comparison.
`model_agreement` is met at tt and ff and missed at ss, where the transistors
cross the balance point one edge later than the model after the first kick
and the two limit cycles then run out of step (`signoff/pending`).

Before placement, `make logic-timing`, which runs the stock flow's own
synthesis, gives `pecsamp_ctrl` +0.762 ns of setup slack and +0.615 ns of
hold slack at ss_100C_1v60, and +2.390 ns and +0.179 ns at ff_n40C_1v95, with
a 5% derate (synthesis netlist, ideal clocks). The flow's own figures come
with the flow.

CPU and wall time of each bench in that run, from the benches' own `cpu_s`
and wall-clock lines:

| Bench | tt | ss | ff | Runs |
|---|---|---|---|---|
| `dco` | 131 s, 74 s wall | 121 s, 71 s wall | 145 s, 81 s wall | 3, each as two decks side by side |
| `dco_step` | 9 s | | | tt only |
| `divider` | 76 s | 69 s | 73 s | 3, and 4 mismatch samples of 42 to 51 s |
| `release` | 53 to 73 s | 51 to 59 s | 61 to 70 s | 14: four at tt and ff, six at ss |
| `bias` | 1.7 s | 1.7 s | 1.5 s | 3 |
| `ldo` | 157 s | 147 s | 168 s | 3 |
| `spur` | 137 s | 129 s | 145 s | 3 |
| `model` | 395 s | 399 s | 504 s | 3 |
| `noise` | 183 s, 221 s wall | | | tt only |
| `loop` | 1073 s, 875 s wall | 1050 s, 868 s wall | 1074 s, 850 s wall | 3 |
| planted faults | | | | 130 s of wall time |

The run took 27.0 minutes of wall time and 127.9 CPU minutes on 8 cores (user
and system time of the whole `.ci/run`), inside the 130 CPU minutes and 35
minutes that CI may take before the layout and the flow. The loop bench's
three corners start last and set the wall time; its block fits include a
fine-step run of the analog top for the ring's lag, which the model bench
pays as well. The verdict was SIGNOFF FAIL, because `model_temperature_relock`
was missed at ff and not yet on the pending list. A second CI run on a clean
clone of commit b9cfd0e, with that row in `signoff/pending` and no circuit or
bench changed, gave the same figures of every row and SIGNOFF OPEN: every row
was met except `model_temperature_relock` at ff, `model_agreement` at ss and
the three flow rows, which stand in `signoff/pending`. It took 24.8 minutes
of wall time and 115.9 CPU minutes.

## Sign-off

The project needs the `signoff` command, which is installed on our machines and
judges every row of the specification from the project's own benches. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of rows,
cells and faults that are not met or not built yet, which every run prints.

## Commands

```
make          # the closed loop at typical: lock, settling time and power
make test     # unit tests, logic benches and the whole signoff run (what CI runs)
```

Each sets itself up on a fresh machine (`scripts/setup.sh` installs numpy,
scipy, matplotlib and pytest through pip and checks for ngspice, Icarus,
Yosys, OpenSTA, signoff and the sky130A PDK).

Longer runs stay outside CI and are recorded where their figures are used:

| Target | What it runs | Recorded in |
|---|---|---|
| `make logic-timing` | the stock flow's own synthesis (`rtl/flow/config.mk`), then OpenSTA at 100 MHz, 7 ns on `bbpd`, 5% derate, at ss_100C_1v60 and ff_n40C_1v95 | below and `doc/logic.md` |
| `make logic-gear-sweep` | the gear handover over 600 starts on a cycle model | `doc/logic.md` |
| `make ring-temperature` | the ring's plateau against vreg at both temperature ends of each corner | `doc/supply.md` |
| `make crossings` | the bias, ldo, dco, divider and release benches at the five crossings of the corners | `doc/crossings.md` |
| `make loop-dither-sign` | the settling run with the dither step inverted, which must lose lock | `doc/loop.md` |
| `make fault-model` | the model bench at tt on a copy with the planted fine-unit fault | `doc/model.md` |
| `make loop-swaps`, `make bbpd-bench` | the loop's block swaps and the detector's own bench | `doc/loop_swaps.md`, `doc/detector.md` |
| `make loop-agreement-alterations` | the model on a recorded tt in-lock run, unaltered and with a 25% gain error, a reversed sign and one more cycle of latency | `doc/model.md` |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top `pecsamp_analog` |
| `rtl/` | the logic (`pecsamp_ctrl`) in SystemVerilog and its Icarus testbenches |
| `model/` | the real-number model of every block, its testbenches, and the noise budget (`noise.py`) |
| `benches/` | one bench a row group (`dco`, `dco_step`, `divider`, `release`, `bias`, `ldo`, `spur`, `model`, `noise`, `loop`), their measurements, the behavioural loop and the block testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the blocks, logic, model, loop, noise, crossings, simulator facts, design review and the design notes |
| `tests/` | unit tests of the measurements with their input cases, and the planted faults (`tests/faults/`) |
