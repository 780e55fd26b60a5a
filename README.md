# pecsamp

pecsamp is the 2.4 GHz sampling-clock PLL of the eight-way time-interleaved
pipelined ADC on our SKY130 mixed-signal chip. It is an integer-N bang-bang
digital PLL. An NMOS cross-coupled LC DCO runs at 24 times the 100 MHz
reference. Its first divider is a harmonic injection-locked three-stage ring
that divides by three, whose PMOS loads are also its common-mode synchronizer.
The ring runs from the IP's own regulator, and the regulator's trim code
centres the ring's lock range on 2.4 GHz. A TSPC divide-by-8 brings the
ring's 800 MHz to the 100 MHz feedback clock, a StrongARM detector compares it
with the reference, and the logic closes the loop on the DCO's fine bank.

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
signoff/pecsamp.toml -j 6`) on a clean clone of the commit "In-lock deck: the
logic's output bridge in eleven parts, ...", on the schematic of every block
with junction areas and estimated wire loads. The
corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, high resistors and
capacitors) and ff (1.89 V, −40 °C, low resistors and capacitors). Model
figures come from the real-number model fitted at the corner by the `model`
bench. Random jitter is an estimate (ngspice has no periodic noise analysis).
No block is drawn yet, so nothing comes from an extracted layout.

| Row | Limit | tt | ss | ff | State | Bench | From |
|---|---|---|---|---|---|---|---|
| `dco_low`, lowest frequency | ≤ 2.34 GHz | 2.179 | 2.053 | 2.312 | met | `dco` | schematic |
| `dco_high`, highest frequency | ≥ 2.46 GHz | 2.609 | 2.481 | 2.744 | met | `dco` | schematic |
| `dco_overlap`, adjacent bands | ≥ 25% | 43.5 | 34.3 | 46.7 | met | `dco` | schematic |
| `dco_fine_step`, largest | ≤ 300 kHz | 238.0 | 204.7 | 258.3 | met | `dco` | schematic |
| `dco_fine_span` | ≥ 1.33 coarse steps | 1.77 | 1.52 | 1.88 | met | `dco` | schematic |
| `dco_oxide`, 1.8 V devices on the tank | ≤ 1.95 V | 1.662 | 1.574 | 1.760 | met | `dco` | schematic |
| `div_low`, at the trimmed code | ≤ 2.28 GHz | ≤ 2.166 | ≤ 2.166 | ≤ 2.166 | met | `divider` | schematic |
| `div_high`, at the trimmed code | ≥ 2.52 GHz | ≥ 2.646 | ≥ 2.646 | ≥ 2.646 | met | `divider` | schematic |
| `div_low_mismatch`, 4 samples at tt | ≤ 2.28 GHz | ≤ 2.166 (all) | | | met | `divider` | schematic |
| `div_high_mismatch`, 4 samples at tt | ≥ 2.52 GHz | ≥ 2.646 (all) | | | met | `divider` | schematic |
| `div_drift_stretch` (stretch) | 1 | 1 | 1 | 1 | met | `divider` | schematic |
| `spur_50m` | ≤ −42 dBc (stretch −45) | −58.4 | −58.4 | −59.0 | met | `spur` | schematic |
| `spur_100m` | ≤ −42 dBc (stretch −45) | −82.0 | −78.9 | −81.9 | met | `spur` | schematic |
| `ldo_ripple`, 20 mV at 1 MHz | ≤ 1 mV | 0.32 | 0.66 | 0.19 | met | `ldo` | schematic |
| `dj`, tracking limit cycle | ≤ 5 ps pp | 0.95 | 0.78 | 0.96 | met | `model` | model |
| `lock_time`, relock from ±1% | ≤ 20 µs | 15.16 | 16.90 | 16.45 | met | `model` | model |
| `bandwidth` (stretch) | 0.5 to 2 MHz | 1.42 | 1.43 | 1.38 | met | `model` | model |
| `rj`, 10 kHz to 50 MHz (estimate) | ≤ 1.5 ps rms (stretch 1.0) | 0.29 | | | met | `noise` | model, estimate |
| `lock_tt`, `lock`, loop on transistors | 1 | 1 | 1 | 1 | met | `loop` | behavioural settling run and schematic in-lock run |
| `power`, analog blocks in the loop | ≤ 35 mW | 15.64 | | | met | `loop` | schematic |
| `model_agreement`, phase step | ≤ 20% | 1.4 | 0.6 | 3.3 | met | `loop` | model against schematic |
| `logic_bench`, failures | 0 | 0 | | | met | `logic` | RTL around the model |
| `logic_trim_fail` | 1 | 1 | | | met | `logic` | RTL around the model |
| `reset_unknowns` | 0 | 0 | | | met | `reset` | RTL |
| `flow_violations`, `flow_setup`, `flow_hold` | 0, ≥ 0, ≥ 0 | not built | | | open | `flow` | |

A "≤" or "≥" divider figure is a bound, because the ring still locked at the
bench's test 5% beyond the row's limit. The divider bench found no trim code
that runs the ring at two thirds of its input at any corner (`island_codes`
0), with the trim code at 29, 39 and 21 and the plateau at codes 17 to 42,
22 to 57 and 11 to 32. Cold start, which is reported and not bounded, took
148.7, 234.1 and 165.9 µs in the model at tt, ss and ff, with the
sequencer's 40 µs wait for `vref` included. The model bench also steps the
die over the whole temperature range after its relocks, with the temperature
coefficients of vreg and of the ring's window fitted at the corner: the loop
was tracking and locked again at every corner without a new trim. All three
planted faults were caught: the logic's (`logic_bench` fails), the detector's
output taken from the wrong latch node (`make bbpd-bench` reports every
decision as a failure), and the fine unit's varactors at twice their width
(`dco_fine_step` reads 395 to 508.4 kHz over the three corners; `make
fault-model` shows the same slip moving `dj` and `bandwidth` in the model).

The random-jitter estimate of earlier runs (0.58 ps) was not valid: the
noise estimate's sign rule hid most of the bias noise that the DCO's tail
mirrors, and with the rule mended the DCO of those runs reads −103.2 dBc/Hz
at 1 MHz. The tail's gate is now filtered, and the DCO reads −121.2 dBc/Hz
(`doc/notes/noise-tail-sign.md`, `doc/noise.md`).

The `loop` bench uses the specification's two-run form, because the whole
transistor loop would take 72 to 81 CPU minutes a corner, projected from the
in-lock run's cost. The settling run has behavioural DCO and dividers fitted
at the corner and the StrongARM detector on transistors. The in-lock run has
every block on transistors and starts 30 ps late, then steps to 30 ps early,
against the balance point measured behind the transistor dividers. The model
is then run on the same phase step, and its correction an edge is compared
with the transistors'. `doc/loop.md` gives both runs and their figures, and
`doc/model.md` the comparison.

Before placement, `make logic-timing` gives `pecsamp_ctrl` +0.467 ns of
setup slack and +0.615 ns of hold slack at the kit's ss_100C_1v60 Liberty
with a 5% derate (synthesis netlist, ideal clocks). The flow's own figures
come with the flow.

CPU and wall time of each bench in that run, from the benches' own `cpu_s`
and wall-clock lines:

| Bench | tt | ss | ff | Runs |
|---|---|---|---|---|
| `dco` | 333 s, 189 s wall | 307 s, 178 s wall | 382 s, 220 s wall | 3, each as two decks side by side |
| `divider` | 211 s | 210 s | 199 s | 3, and 4 mismatch samples of 161 to 177 s |
| `ldo` | not printed | not printed | not printed | 3 |
| `spur` | 273 s | 270 s | 344 s | 3 |
| `model` | 260 s | 327 s | 309 s | 3 |
| `noise` | 466 s | | | tt only |
| `loop` | 1713 s, 1546 s wall | 1649 s, 1469 s wall | 1802 s, 1639 s wall | 3 |
| planted faults | | | | 441 s of wall time, the `dco` bench again at three corners among them |

The run took 50.6 minutes of wall time and 206 CPU minutes on 8 cores (user
and system time of the whole `.ci/run`). Both are over the 200 CPU minutes
that CI may use and the 40 minutes of wall time that we aim for, and stand in
`signoff/pending` as `ci-budget`. The loop bench, whose three corners start
last and set the wall time, grew from 991 to 1114 s of wall time a corner in
the run before to 1469 to 1639 s. The verdict was SIGNOFF OPEN: every row was
met except the three flow rows, which stand in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which is installed on our machines and
judges every row of the specification from the project's own benches. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of rows,
cells and faults that are not met or not built yet, which every run prints.

## Commands

```
make          # the closed loop at typical: lock, settling time and power
make test     # unit tests, logic benches and the whole signoff run, six benches at a time (what CI runs)
```

Each sets itself up on a fresh machine (`scripts/setup.sh` installs numpy,
scipy, matplotlib and pytest through pip and checks for ngspice, Icarus,
Yosys, OpenSTA, signoff and the sky130A PDK).

Longer runs stay outside CI and are recorded where their figures are used:

| Target | What it runs | Recorded in |
|---|---|---|
| `make logic-timing` | Yosys (`read_slang`) to the kit's ss_100C_1v60 Liberty and OpenSTA at 100 MHz, 7 ns on `bbpd`, 5% derate | below |
| `make logic-gear-sweep` | the gear handover over 600 starts on a cycle model | `doc/logic.md` |
| `make ring-temperature` | the ring's plateau against vreg at both temperature ends of each corner | `doc/supply.md` |
| `make crossings` | the bias, ldo, dco and divider benches at the four crossings of the corners | `doc/crossings.md` |
| `make loop-dither-sign` | the settling run with the dither step inverted, which must lose lock | `doc/loop.md` |
| `make fault-model` | the model bench at tt on a copy with the planted fine-unit fault | `doc/model.md` |
| `make loop-swaps`, `make bbpd-bench` | the loop's block swaps and the detector's own bench | `doc/loop_swaps.md`, `doc/detector.md` |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top `pecsamp_analog` |
| `rtl/` | the logic (`pecsamp_ctrl`) in SystemVerilog and its Icarus testbenches |
| `model/` | the real-number model of every block, its testbenches, and the noise budget (`noise.py`) |
| `benches/` | one bench a row group (`dco`, `divider`, `ldo`, `spur`, `model`, `noise`, `loop`), their measurements, the behavioural loop and the block testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the blocks, logic, model, loop, noise, crossings, design review and the design notes |
| `tests/` | unit tests of the measurements with their input cases, and the planted faults (`tests/faults/`) |
