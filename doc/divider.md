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
is AC-coupled from `inj` through 100 fF of cap_mim_m3_1 (`xcc`) and held at
`vss` by about 26 kΩ of res_xhigh_po, which gives the loads a full `vreg` of
gate drive. The trim code moves the ring's free-running rate through `vreg`.

`inj` swings nearly from rail to rail of `vreg`, so the gate swing grows with
the trim code. A 25 fF cap_mim_m3_1 from `g` to `vss` (`xcg`) divides it,
so that the loads see at most 1.84 V from gate to source at code 63 at ss
(vreg 1.47 V), against 2.07 V with `xcc` alone and the 1.95 V that the
SKY130 device details allow (`doc/notes/div3-load-gate-oxide.md`). Both
capacitors are MIM, so the ratio holds over the passives' corners. The
divided swing narrows the ring's window in `vreg` by about 45%.

Node `n1` drives the level restorer: an lvt inverter on `vreg`, a
cross-coupled level shifter on 1.8 V and the `d3` driver. Nodes `n2` and `n3`
carry copies of the restorer input and of the level-shifter gates, so the
three phases are loaded equally. The level shifter's cross-coupled pull-ups
are thick-oxide pfet_g5v0d10v5 (W = 2 µm, L = 0.5 µm), because each fall of
`n1` couples through the 2 µm pull-down onto `y` and takes it 0.3 V below
vss, which put 2.2 V across a 1.8 V pull-up's gate at ff
(`doc/notes/divider-vdd-overshoot.md`). The drawn `div3` needs a thick-oxide
region for them.

The level shifter's `x` falls about 50 ps after `a1` rises but rises about
170 ps after `a1` falls, through the weak thick-oxide pull-up, so a single
inverter at mid-rail made `d3` high for about 70% of its period at ss,
1.71 V, −40 °C, and `tspc_div4` stayed in reset there (release bench on the
cells of commit c3e8bcf, edges from a hand run of its deck with `x` and `a1`
recorded, schematic; `doc/notes/tspc-div4-release-ss-cold.md`). The `d3` driver is three
stages: the first (0.84/0.42 µm) trips low and takes `d3` down early on the
slow rise of `x`, the second (0.42/0.84 µm) trips at mid-rail, and the third
is the 0.84/1.68 µm output stage into the `tspc_div4` clock. The two inner
nodes carry 4 fF of cap_mim_m3_1 at ff, which holds the kicks of `x`'s fast
fall and of their own edges inside the rails and slows their weak rises, so
`d3` is high for 46 to 54% of its period at every point of the release run
below.

`injbuf` couples the tank node `tp` through 50 fF into an lvt inverter on
`vreg`, self-biased at its trip point by about 150 kΩ. The `tn` side is the
same inverter loaded by a copy of the `div3` input (`xcd`, `xcgd`, `xrd` and
three load gates), so both tank nodes see the same load.

## TSPC dividers

`tspc_div4` is built from two static master-slave flops of transmission
gates and keeps the name of its first cut. The two flops form a Johnson ring,
and on successive falling edges of `clk` the state `{ph1, ph0}` steps
through 00, 01, 11 and 10. The masters are transparent while `clk` is high
and the slaves while it is low (`doc/notes/tspc-div4-duty.md`). Each slave
node is charged through its transmission gate from the master's output
inverter, 1.26/0.64 µm, within the low phase of `clk`
(`doc/notes/tspc-div4-release-ss-cold.md`).
Every latch node is driven at all times, by the latch
input through one transmission gate while it is transparent and by a keeper
inverter through another while it holds. The TSPC latches of the first cut
left their stacked nodes floating against the clock and data edges, and the
kicks put 2.28 V across a 1.8 V device at ff
(`doc/notes/divider-vdd-overshoot.md`).

The transmission gates take two clock phases. `clkb` comes from an inverter
and `clki` from an always-on transmission gate of about the same delay, so
that the nmos and pmos gates of each transmission gate switch together and
their overlap kicks cancel. Each master node, its inverted output, each slave
node and both keeper nodes carry 4 fF of cap_mim_m3_1 at ff (5 fF at tt,
6.4 fF at ss) with the bottom plate on `vss`, and `clkb` carries 2 fF. These
loads and the 1.26/0.64 µm output drivers keep the Miller bumps and the
clock kicks to about 50 mV past the rails at ff (node levels from a hand
copy of the divider bench's oxide deck, schematic).

`tspc_div2` is one static master-slave flop of the same kind, with the
same two clock phases, and toggles on the rising edge of `ph0`. The slave's
keeper inverter drives the master's input. Its TSPC latches of the first
cut put 2.16 V across a 1.8 V device at ff (`doc/notes/tspc-div2-oxide.md`).
The phase splitter drives `fb` from an inverter and `fbb` from a
transmission gate of about the same delay. Each latch node carries about
8 fF of cap_mim_m3_1 at ff, the splitter nodes, `fb` and `fbb` 2 fF each,
and `fbb` 1.3 fF more in place of the logic's input, which only `fb`
drives. These loads hold the worst 1.8 V device of the stage to 1.940 V at
ff in `benches/blocks/tspc_oxide.sp`.

While `rst` is high, `tspc_div4` holds `ph0 = ph1 = 0` and `tspc_div2` holds
`fb` low. In `tspc_div4` each slave drives its output through a NAND with
the inverted reset, which holds both flop outputs high. In `tspc_div2` a
NAND holds the master's output high and a NOR holds the flop state low, so
`fb` is low. Nothing fights the reset devices, so the state is held with the clock running or stopped. After
release, the first `ph0` edge comes at the next falling edge of `clk`, or at
once if `clk` is low, and the first `fb` edge is a rising one on that `ph0`
edge. The logic must release `rst` on a reference edge before acquisition.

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

The `divider` bench (`benches/divider.py`) finds the trim code with the
settled search of `benches/trim.py`, which the loop, spur and noise benches
also use, and then tests the ring at that code. The tank nodes are driven
with 0.55 V peak a side through 140 Ω, about half the tank's parallel
resistance, and `ph0` and `ph1` carry the `tspc_div2` clock input and logic
inputs. The bench makes these runs in order:

1. The ramp run of `benches/trim.py`: `injbuf`, `div3` and `tspc_div4` on a
   stiff `vreg` that rises from 0.7 to 1.7 V in 400 ns. Windows of 10 ns, half
   a window apart, give the ring's window in `vreg` that divides 2.4 GHz by
   three and the current it draws there.
2. The regulator's operating point at every code, loaded by that current
   (the law). The trim code is the code whose settled `vreg` lies nearest the
   middle of the window, and the plateau is the longest run of codes whose
   settled `vreg` lies in it.
3. Lock tests at the trim code on a stiff `vreg` at the code's settled level
   (5 Ω and 100 pF, the regulator's output capacitor), each from the
   operating point with 70 ns at one input rate and the last eight ring
   periods judged. Each edge is tried at the row's own limit (2.28 and
   2.52 GHz) and 5% further, and the first failure is bisected once. An edge
   that still locks 5% past the limit is printed there, so the figure is a
   bound.
4. At nominal corners, a lock test at 2.4 GHz at the other temperature end of
   the corner's process and supply (both ends at tt), on the regulator at the
   trim code, judged after 200 ns.
5. At nominal corners, the oxide run: the whole chain on the regulator at
   code 63 for 210 ns, injected at 2.4 GHz, with every node of every 1.8 V FET
   of `injbuf`, `div3` and `tspc_div4` recorded.

The `release` bench (`benches/divider.py --release`) makes the ramp run and
the law of steps 1 and 2 and then one run of the whole divider at the trim
code on the regulator: `injbuf`, `div3`, `tspc_div4`, `tspc_div2` and the
detector with the wires and logic loads of `pecsamp_analog` and an ideal
100 MHz reference. `rst` is held high for 200 ns, while the ring pulls in
and the regulator recovers from the ring's start, and then released. The
ring's state and `d3`'s high share are read over the last eight ring
periods before the release, and the rates of `ph0` and `fb` from 10 ns after
it to the end of the run, 85 ns later. `fb_divides` is 1 when the last seven
`fb` periods run at 100 MHz within 0.2% on average and 3% each. Its rows,
`fb_release` at 1.71 and 1.89 V and −40 and 125 °C of every corner and
`fb_release_ss` at ss, 1.71 V, 27 and 70 °C, hold the divide-by-8 to the
supply and temperature range.

A divider state is judged on a window of edges:

- `third` when the ring node `n1` runs at a third of the input within 0.2%
  and `d3` within 2%, with every interval within 3%;
- `island` when `n1` runs at two thirds of the input, which the restorer can
  hide by dropping every other cycle;
- `none` otherwise.

A rising edge of `n1` is its crossing of vreg/2 on a swing that comes from
below 0.4 of vreg and goes on above 0.6. Near the lower end of the plateau the
node carries a shoulder between about 0.46 and 0.58 of vreg that crosses the
middle once more a cycle, and a plain crossing count took such a ring for one
held at two thirds. A ring held at two
thirds swings fully in both of its cycles and is still counted. The ramp's
windows are judged for `third` by `benches/trim.py` (within 1%, because the
lock phase follows the ramp) and for `island` by the bench, and a code counts
as an island when the window nearest its settled `vreg` is one.

The lock tests run on the stiff supply because the regulator recovers slowly
from the dip when the ring starts from its operating point. At ss and the
trim code `vreg` fell by 50 mV within 10 ns and was still 25 mV low at 70 ns,
the time at which the earlier bench judged its lock tests there. The
temperature and oxide runs need the regulator, whose output moves with
temperature at a fixed code, so they run for 200 ns, by which `vreg` is
within 2 mV of the law.

The oxide figure is the largest of |Vgs|, |Vgd|, |Vds| and |Vgb| of each
device from 20 ns to the end of the oxide run. The devices and their nodes
are read from the cells of the netlist that signoff passes, so a new device
is judged without a change to the bench. The bench prints the worst device of
each block and of each supply domain. A device belongs to the vdd domain when
its channel connects through other channels to `vdd` (the level shifter,
the `d3` driver and `tspc_div4`); the rest run from `vreg` or only switch to
ground. In the first 20 ns the mean of `g` steps as the injection switches on
at full swing from the operating point, which adds about 0.14 V on the load
gates at ss (1.980 V). On the chip the injection is already running when the
search reaches code 63, and it builds up with the DCO at the reset code 32,
so the bench prints that figure as a comment only.

A mismatch sample makes the ramp run, the law and the lock tests, and leaves
out the islands, the temperature test and the oxide run, which no row reads
in a sample. The stiff deck has the same blocks in the same order as the ramp
run, so both draw the same ring (hand runs of both decks from a sample's
folder printed the same threshold shifts), and the sample's regulator comes
from its law run. signoff passes a mismatch sample to a command bench as a
model header with `MC_MM_SWITCH=1` and its own seed, and sets `SIGNOFF_SEED`.
The bench prints the spread of the three ring drivers' threshold shifts
(`ring_vth_spread_mv`), stops when a sample has no spread, and stops when a
later run of the same sample sees other shifts than the first.

The runs on the regulator start from an operating point with `tspc_div4`
held in reset until 1 ns (200 ns in the release run) and with `vref`,
`vreg` and the ring's load gates `g` (0 V, their level through `xrg`) as
nodesets. Without the nodeset on `g`, source stepping met a singular matrix
at `g` in every search of the release run at ff, 1.71 V, −40 °C. The default
search ends at many codes in a false solution with `vref` near 1.2 V, which
the reference filter would take microseconds to leave. A run whose `vref`
starts outside 0.45 to 0.75 V, or whose search failed, is repeated with the
next of three searches (`noopiter gminsteps=20`, `gminsteps=40`, `noopiter`),
starting with the one that worked last, and the bench fails when all three
do. A singular matrix met inside a completed source-stepping search is
accepted. The transient search that ngspice tries after a failed search is
cut to 2 ns with `optran`, which must come before the `option` line or it
changes the search. The bench watches the log of each run and ends the run as
soon as the search has failed or the initial solution has `vref` outside its
range.

At ff every operating point of a deck with `div3` falls back to dynamic gmin
stepping (268 Newton iterations in a hand run of the chain at ff on a fixed
`vreg`). Removing `xon` or `xop` from that deck gave 20 and 9 iterations, but
`xon` at L = 0.18 µm, at W = 0.8 µm, split into two 0.42 µm devices or as an
lvt device, and nodesets on `x`, `y` and `d3`, all left it at 268, so the
cause is not the driver's size alone and it is not mended.

| Figure | Meaning |
|---|---|
| `trim_code` | code nearest the middle of the ring's window |
| `plateau_low`, `plateau_high` | ends of the run of codes inside the window |
| `plateau_below`, `plateau_above` | codes from the trim code to each end of the plateau |
| `range_below`, `range_above` | codes from the trim code to code 0 and to code 63 |
| `vreg_v`, `vreg_top_v` | settled `vreg` at the trim code and at code 63 |
| `lock_low_ghz`, `lock_high_ghz` | lowest and highest input that locks at the trim code (rows `div_low`, `div_high` and their mismatch rows) |
| `drift_hold` | 1 when 2.4 GHz divides by three at the other temperature end (row `div_drift_stretch`) |
| `island_codes` | codes at which the ring runs at two thirds of the input (row `divider_islands`) |
| `oxide_vreg_v`, `oxide_vdd_v` | largest stress of a 1.8 V device in each supply domain at code 63 |
| `oxide_max_v` | the larger of the two (row `div_oxide`) |
| `ring_vth_spread_mv` | spread of the ring drivers' threshold shifts |
| `runs`, `cpu_s` | ngspice runs of the bench's own decks, and the CPU time of every run |
| `d3_high_pct` | release run: share of `d3`'s period spent high before the release |
| `ph0_mhz`, `fb_mhz` | release run: rates after the release, 0 for a stage that never rose |
| `fb_divides` | release run: 1 when `fb` runs at 100 MHz (rows `fb_release`, `fb_release_ss`) |

## Results

All figures are from the schematic, printed by the `divider` bench in the CI
run of commit 2667bea (`signoff run signoff/pecsamp.toml`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Ring's window on the ramp | 1.113 to 1.238 V | 1.238 to 1.375 V | 1.050 to 1.125 V |
| Trim code | 35 | 41 | 31 |
| Plateau | 27 to 43 | 32 to 49 | 27 to 36 |
| Codes to the plateau ends, below and above | 8, 8 | 9, 8 | 4, 5 |
| Codes to the range ends, below and above | 35, 28 | 41, 22 | 31, 32 |
| `vreg` at the trim code | 1.175 V | 1.306 V | 1.086 V |
| `vreg` at code 63 | 1.379 V | 1.472 V | 1.307 V |
| Lowest locked input (row `div_low`, at most 2.28 GHz) | at most 2.166 GHz | 2.223 GHz | 2.223 GHz |
| Highest locked input (row `div_high`, at least 2.52 GHz) | at least 2.646 GHz | at least 2.646 GHz | at least 2.646 GHz |
| 2.4 GHz at the other temperature end (`div_drift_stretch`) | 1 (−40 and 125 °C) | 1 (−40 °C) | 0 (125 °C, `vreg` 1.169 V) |
| Codes with the ring at two thirds of the input (`divider_islands`) | 0 | 0 | 0 |
| Oxide of the vreg domain at code 63 | 1.785 V, `xlp1` | 1.839 V, `xlp1` | 1.727 V, `xlp3` |
| Worst 1.8 V device of `div3` on `vdd` | 1.843 V, `xon` drain to source | below 1.748 V | 1.936 V, `xon` drain to source |
| Oxide of the vdd domain at code 63, set by `tspc_div4` | 1.845 V, `xcbn` drain to source | 1.748 V, `xcbn` drain to source | 1.938 V, `xm1tn` gate to source |
| Larger of the two (row `div_oxide`, at most 1.95 V) | 1.845 V | 1.839 V | 1.938 V |
| ngspice runs, CPU time | 7, 76.1 s | 9, 69.2 s | 7, 72.5 s |

A lock edge bisected once lies between the printed figure and the next 5%
step, so the lock range at the trim code is at least −7.4% and +10.3% at ss
and ff, and −9.8% and +10.3% at tt. The ring's plateau is 17 to 18 codes wide
at tt and ss and 10 codes at ff, against 22 to 36 codes in the earlier bench
before the gate swing was divided. The load gates keep 0.11 V of margin at
ss, where the top code sets them.

`div_oxide` is met at every corner, with 12 mV to spare at ff
(`doc/notes/divider-vdd-overshoot.md`). One row is missed:

- `div_drift_stretch` at ff. `vreg` at the trim code rises by 84 mV from −40
  to 125 °C (1.086 to 1.169 V, about +470 ppm/K), while on a stiff supply
  the ring divides 2.4 GHz by three from 1.000 to 1.125 V at −40 °C and from
  1.025 to 1.125 V at 125 °C (`make ring-temperature` on the cells of commit
  8df94eb, schematic, 25 mV steps). A code trimmed cold at ff holds when hot
  only if `vreg` rises by at most about 220 ppm/K there (`signoff/pending`).

Four mismatch samples at tt:

| Sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Ring drivers' threshold-shift spread | 23.8 mV | 18.1 mV | 39.4 mV | 24.9 mV |
| Trim code | 37 | 35 | 39 | 33 |
| Plateau | 29 to 45 | 27 to 43 | 32 to 46 | 25 to 41 |
| `vreg` at the trim code | 1.174 V | 1.178 V | 1.194 V | 1.187 V |
| Lowest locked input (`div_low_mismatch`) | at most 2.166 GHz | at most 2.166 GHz | 2.223 GHz | at most 2.166 GHz |
| Highest locked input (`div_high_mismatch`) | at least 2.646 GHz | at least 2.646 GHz | at least 2.646 GHz | at least 2.646 GHz |
| CPU time | 41.6 s | 42.8 s | 48.4 s | 50.9 s |

From the same CI run, schematic.

### Release of the divide-by-8

The `release` bench in the same CI run, at each point of its rows
(schematic). `fb` ran at 100 MHz at every point:

| Corner, supply, temperature | Trim code, `vreg` | `d3` high | `ph0`, `fb` | CPU |
|---|---|---|---|---|
| tt, 1.71 V, −40 °C | 41, 1.184 V | 50.6% | 200.00, 100.00 MHz | 72.6 s |
| tt, 1.89 V, −40 °C | 40, 1.187 V | 49.9% | 199.98, 99.99 MHz | 57.1 s |
| tt, 1.71 V, 125 °C | 32, 1.194 V | 51.6% | 200.00, 100.00 MHz | 54.8 s |
| tt, 1.89 V, 125 °C | 30, 1.184 V | 50.1% | 200.00, 100.00 MHz | 52.6 s |
| ss, 1.71 V, −40 °C | 49, 1.303 V | 47.0% | 200.00, 100.00 MHz | 52.4 s |
| ss, 1.71 V, 27 °C | 45, 1.298 V | 46.8% | 200.00, 100.00 MHz | 58.2 s |
| ss, 1.71 V, 70 °C | 44, 1.308 V | 47.3% | 200.00, 100.00 MHz | 50.6 s |
| ss, 1.71 V, 125 °C | 41, 1.306 V | 47.8% | 200.00, 100.00 MHz | 51.8 s |
| ss, 1.89 V, −40 °C | 46, 1.291 V | 46.1% | 199.99, 100.00 MHz | 52.2 s |
| ss, 1.89 V, 125 °C | 39, 1.300 V | 46.9% | 200.00, 100.00 MHz | 59.2 s |
| ff, 1.71 V, −40 °C | 34, 1.095 V | 53.0% | 200.00, 100.00 MHz | 63.4 s |
| ff, 1.89 V, −40 °C | 31, 1.086 V | 51.5% | 199.99, 100.00 MHz | 69.6 s |
| ff, 1.71 V, 125 °C | 22, 1.096 V | 53.3% | 200.00, 100.00 MHz | 61.4 s |
| ff, 1.89 V, 125 °C | 19, 1.083 V | 51.6% | 200.00, 100.00 MHz | 60.7 s |

Of each point's CPU, the ramp run and the law take 30 to 42 s, which every
point repeats because it is its own process, and the release run 20 to 35 s.

## Bench CPU time

In the CI run of commit 2667bea the bench took 69 to 76 s of CPU a corner
and 42 to 51 s a mismatch sample: the settled search about 35 s (the ramp
run 32 to 33 s, the law about 2 s), and the lock tests, the temperature test
and the oxide run the rest. An earlier bench stepped a staircase of 30 ns a
code through about 40 codes and took 199 to 211 s a corner. The staircase
also read `vreg` before the regulator had followed it, so its plateau
differed from the settled one by up to four codes. The bench and the benches
that trim through `benches/trim.py` now find the same code.

## Reset release

`benches/divider/reset.sp` clocks four copies of the two TSPC blocks with
800 MHz from inverters sized like the `div3` output driver, each a quarter of
a period later than the one before. `rst` comes from a source behind two
inverters sized like an inv_1 cell. It is low until 8 ns, so the dividers run
from whatever state they start in, high from 8 ns and released at 20 ns. The
deck is a hand run from the repository root after `make headers`, at tt.

| Figure | tt |
|---|---|
| Largest level of `ph0`, `ph1`, `fb` and of `vdd` minus `fbb` just before release | 3.6 mV |
| Release to the first rising edge of `fb`, over the four clock phases | 851 to 1416 ps |
| Release to the third rising edge of `fb`, less 20 ns | 479 to 1416 ps |
| `fb` period after release | 10.00 ns in every copy |

All figures are from the schematic. The spread of the third edge is three
quarters of a clock period, as the four phases give, so the `fb` phase after
release is known to within one period of `d3` (1.25 ns). The first edge of
the copy released in the middle of its clock's low phase comes 386 ps after
the later ones would place it, because its slaves then evaluate from the
reset state rather than on a clock edge. The 3.6 mV is `ph1` of one copy,
which the clock edges kick through the master's transmission gate while the
state is held. The deck's analysis took 52 s, with other runs sharing the
machine.

## Block decks

The decks in `benches/blocks/` are hand runs from the repository root after
`make headers`, at tt. The header line can be changed to
`build/dev/header_ss.spice` or `build/dev/header_ff.spice` for the other
corners.

| Deck | Circuit | Prints |
|---|---|---|
| `div3_tb.sp` with `div3_dut.inc` | `injbuf` and `div3` on a DC `vreg` behind 5 Ω and 100 pF | free-running rate against `vreg`, lock edges at fixed `vreg`, currents, `d3` edges, `tp` input |
| `tspc_tb.sp` | both TSPC blocks at 800 MHz from an inv_2-sized driver | rates, Gray sequence, `fb` to `fbb` skew, delays, edges, currents |
| `tspc_fmax.sp` | the same at 0.8 to 2.4 GHz | the ratio at each rate |
| `tspc_edge.sp` | the same through 200 Ω with slow edges | the ratio at each edge rate |
| `tspc_cin.sp` | both TSPC blocks | clock input capacitance |
| `tspc_oxide.sp` | both TSPC blocks behind an inverter sized like the `div3` driver, with the detector and the wires of `pecsamp_analog`, at ff | largest of \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| of each `tspc_div2` device from 20 ns on |

TSPC figures from the decks on the schematic at each corner, with the
header line changed, run with other runs sharing the machine. `tspc_div4`
steps on the falling edge of `clk`, so the delays run from that edge:

| Figure | tt | ss | ff |
|---|---|---|---|
| `ph0`, `ph1`, `fb` rate at `clk` = 800 MHz | 200, 200, 100 MHz | 200, 200, 100 MHz | 200, 200, 100 MHz |
| Gray steps with other than one bit changed, of 16 | 0 | 0 | 0 |
| `fbb` minus `fb` at the `fb` rising edge | −0.8 ps | 3.7 ps | −9.8 ps |
| `fbb` minus `fb` at the `fb` falling edge | −1.5 ps | 7.9 ps | −4.8 ps |
| `ph0` to `fb` rising | 513 ps | 734 ps | 361 ps |
| `ph0` to `fb` falling | 630 ps | 920 ps | 429 ps |
| `clk` falling to `fb` rising | 908 ps | 1276 ps | 657 ps |
| `clk` falling to `fb` falling | 1023 ps | 1461 ps | 722 ps |
| `tspc_div4` supply current | 62.9 µA | 67.3 µA | 59.3 µA |
| `tspc_div2` supply current | 25.5 µA | 27.6 µA | 23.9 µA |
| `tspc_div4` clock input, rising and falling (`tspc_cin.sp`) | 11.1, 11.3 fF | 11.0, 11.0 fF | 11.2, 11.1 fF |
| `tspc_div2` clock input, rising and falling (`tspc_cin.sp`) | 7.0, 7.9 fF | 7.2, 8.0 fF | 6.9, 7.8 fF |
| Highest rate of those tried that divides correctly (`tspc_fmax.sp`) | 1.6 GHz | 1.2 GHz | 2.4 GHz |
| Source edges from 60 to 550 ps through 200 Ω (`tspc_edge.sp`) | all divide | all divide | all divide |
| Worst 1.8 V device of `tspc_div2` (`tspc_oxide.sp`, header line changed) | 1.842 V, `xsfp` gate to drain | 1.758 V, `xfbbn` drain to source | 1.937 V, `xsfp` gate to drain |
| Highest `fb` (`tspc_oxide.sp`) | 1.823 V | 1.744 V | 1.936 V |

The TSPC `tspc_div2` of the first cut gave 252, 329 and 206 ps from `ph0`
to the rising `fb`, 11.3, 11.1 and 11.6 µA, a clock input of 4.9 fF at tt,
and 2.043, 1.917 and 2.157 V on its worst device. The static flop adds about
260 ps from `ph0` to the rising `fb` at tt, and 14 µA (25 µW at tt). The
`fb` to `fbb` skew stays within 10 ps at every corner.

The TSPC `tspc_div4` of the first cut gave 369, 481 and 300 ps from its
clock edge to the rising `fb`, 29.2, 28.6 and 29.9 µA, a clock input of 9.7
and 10.2 fF at tt and correct division up to 2.4 GHz at ss. The two static
stages add about 540 ps from the clock edge to the rising `fb` at tt, and
the static `tspc_div4` draws about twice the current (61 µW more at tt). At
ss an output stops from 1.6 GHz, and 1.2 GHz, the highest rate tried below
it, keeps 45% above the 827 MHz of the DCO's top band there.

The `div3_tb.sp` figures of the first cut were made with a supply
source in place of the regulator and were not run again after the bias and
regulator changed, so they are not given here.
