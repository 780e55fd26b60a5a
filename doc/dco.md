# DCO and output buffer

The DCO is an NMOS cross-coupled pair on the 2 nH differential coil, with a
mirrored tail source, a 5-bit coarse bank of MIM capacitors and a 128-unit
thermometer fine bank of MOS varactors with two dither units. The coil sits
outside the IP and its centre tap is tied to vdd, so both tank nodes rest at
vdd and swing about it. Two buffers load the tank: the output buffer, which
drives the ADC's 150 fF, and the injection buffer of the divide-by-three. The
ports are those of `doc/blocks.md`. A higher band, fine or dither code raises
the frequency.

The tank swings about 1.2 V peak differential at 2.4 GHz, above the 0.8 V of
the first budget, which assumed a bank Q of 50. We keep the swing for its
phase noise and set the levels around it so that no
1.8 V device on the tank sees more than 1.95 V across its gate oxide (SKY130
device details, 1.8 V NMOS FET, operating voltages).

## Core

| Device | Size | Note |
|---|---|---|
| Pair `xm1`, `xm2` | `nfet_01v8`, W = 100 µm, L = 0.15 µm, 10 fingers | 21 mS a device at ss with 2.5 mA each |
| Tail `xm3` | `nfet_01v8`, W = 960 µm, L = 1 µm, 96 fingers | mirrors `vbn` above the degeneration, 5.3 mA at ss |
| Degeneration `xmd` | `nfet_01v8`, W = 60 µm, L = 0.15 µm, 12 fingers, gate on vdd | about 20 Ω in triode, 0.1 V at ss |
| Gate filter `xrf`, `xcf` | `res_high_po` 0.35 × 200 µm, about 200 kΩ, and a 10 pF MIM | with the mirror's 8 pF of gate, cuts `vbn`'s noise above about 40 kHz |
| Enable `xm4` to `xm7` | minimum devices | `en` low opens the mirror and grounds the tail gate |

The pair sits in an isolated p-well whose body is tied to the tail. A gate at
the top of the swing would otherwise see 2.5 V against a substrate at vss at
ff. The well's junction to the deep n-well is a fixed 150 fF capacitor to vdd.

The tank swings in proportion to the tail current, and `vbn` comes from a
beta multiplier whose current rises as 1/R² when the resistors fall. With
ss transistors and low passives the plain mirror gave 8.8 mA and put 1.99 V
on the pair's oxide (`doc/notes/dco-oxide-crossing.md`). The triode device
under the mirror does not follow the resistors, so it takes part of that
rise away. The tail is wide enough to keep today's current at ss, where the
start-up margin is smallest. The cost is more current at tt and ff, where
the mirror alone ran below its ss current.

`vbn` carries the bias core's noise, about 64 nV/√Hz at 1 MHz, and through
the tail it was the DCO's largest phase noise (`doc/notes/noise-tail-sign.md`).
The tail's gate therefore takes `vbn` through an RC of about 3.6 µs. The
tail then turns on about 20 µs after `en`, inside the sequencer's 40 µs
power wait. In the `dco` bench, whose runs last 5 ns from their operating
point, the gate filter moved the DCO current at 2.4 GHz from 5.48 to 5.31 mA
at tt with the same operating point, and the frequencies by 0.2% at most.

## Coarse bank

Two fixed 18.49 × 18.49 µm MIM capacitors across the tank (1.39 pF together
at typical) set the top of the range. They face opposite ways, so each tank
node carries one met3 bottom plate. Below them sit 31 equal units, and bit k
switches 2^k of them, so every band step is the same unit and the bank is
monotonic.

| Part | Size | Note |
|---|---|---|
| Unit capacitors | two `cap_mim_m3_1` of 5.59 × 5.59 µm | 66 fF each at typical, one from each tank node to its plate, bottom plate on the plate |
| Unit switch | `nfet_01v8`, W = 16 µm, L = 0.15 µm, 4 fingers | joins the two plates |
| Plate bias | two `res_high_po` 0.35 × 100 µm, about 115 kΩ | from each plate to the bit's bias line |
| Switch driver | inverter on `vsw` | drives the switch gates to 0.9 vdd when the bit is 0 |
| Bias driver | inverter on `vhalf` | holds the bias line at vdd/2 when the bit is 1, at vss when it is 0 |
| `vsw`, `vhalf` | `res_high_po` dividers with MIM decoupling | 15 µA and 8 µA |

An off unit (bit high) holds its plates at vdd/2, so they swing about mid-rail
against a gate at vss, and its junctions stay reverse biased. An on unit's
plates sit at vss, but the tank's common-mode ripple takes them about 50 mV
below it. The on switch is therefore driven to 0.9 vdd rather than vdd, which
keeps its oxide below 1.75 V at ff for a tenth less gate drive.

A band change moves the plates through the 115 kΩ bias resistors, with a time
constant of about 8 ns against some 70 fF a plate, well inside the band
search's 640 ns counts.

The switch's junctions load an off unit's plates, and they are in series with
its capacitors at every band where that unit is off. A 24 µm switch narrowed
the range and, at ff's top band, made the fine step grow much faster than the
cube of the frequency (`doc/notes/dco-fine-step-ff.md`), so the switch is
16 µm. Its higher on-resistance lowers the bank's Q at band 0, where the
swing at ss is smallest.

## Fine bank

The varactors hang on two rails, `fp` and `fn`, that are AC-coupled from the
tank through 40 × 40 µm MIM capacitors (3.2 pF at typical) and held at vdd/2
through 230 kΩ. Each unit is two `nfet_01v8` of W = 0.42 µm and L = 0.36 µm,
with the gate on a rail and source and drain on the unit's line. A low line
lets the channel invert for most of the cycle, and a high line keeps it
depleted, so a high line removes capacitance. The 128 thermometer units and
the two dither units are identical.

The rails swing about vdd/2 with nearly the full tank swing, so a gate stays
within 1.75 V of its line and of the substrate at every corner. The coupling
takes part of each unit's step, which a longer varactor (0.36 µm against
0.3 µm) makes up. The rails recover from a line change through 230 kΩ and
3.2 pF, a time constant of about 0.7 µs, so the dither's charge on them
settles to a steady offset instead of a kick at the reference rate.

## Output buffer

The tank rests at vdd, so the buffer is AC-coupled. Each tank node drives one
gate of an NMOS pair (W = 4 µm, L = 0.15 µm) through a 22 fF MIM capacitor,
with an 11 fF MIM capacitor from the gate to vss. The gates are biased at
0.8 vdd through 40 kΩ. The pair's p-well is isolated and tied to its tail,
because its gates rise above vdd. A 60 µm tail on `vbn` carries 600 µA into
1.5 kΩ loads.

The capacitive divider takes the gate swing down to about half, and the tank
sees about the load that a 100 fF capacitor onto the bare gate gave. With the
full swing the pair ran into triode at the peaks, and the tail node rode up
with the higher gate. The tail's 2f ripple took current from both sides at
once, so each CML output rose and fell at different rates and was high for 52
to 57% of the cycle at its own mean (`doc/notes/outbuf-cold-swing.md`). The
smaller swing reduces that ripple and keeps the pair's oxide well below the
tank's own devices.

Each CML output is coupled (100 fF) into a 4.8/13 µm inverter with a 20 kΩ
feedback resistor, which rests at its own trip point, so the duty cycle holds
as the corner moves the threshold. The bias settles within a few ns of the
operating point. The `xp` side drives an 8/21 µm driver (`drv`) and a
26/66 µm last stage onto `clk_out`, in phase with `tp`. The `xn` side drives
a copy of the driver (`drvb`), so both tank nodes carry the same load. A
2/5 µm cross-coupled inverter pair between `drv` and `drvb` holds them
complementary, so both edges of `clk_out` follow the differential crossing of
the CML outputs rather than each output's own level. The latch is a quarter
of the driver, because a stronger one held its state at ss and −40 °C with
the smallest tank swing.

The buffer's rows in the Results table come from the `dco` bench with this
buffer (`signoff sim signoff/pecsamp.toml dco --corner CORNER`), schematic.
Over every band run the duty cycle at `clk_out` stays within 49.58 to 50.12%
at tt, 50.02 to 50.32% at ss and 48.45 to 49.19% at ff. The two crossings
below are from the `make crossings` run on the cells of commit 428a50b
(`doc/crossings.md`), schematic.

| Figure | `ss_cold` | `ss_passives_low` |
|---|---|---|
| Output buffer power (mW) | 3.92 | 5.23 |
| clk_out rise and fall (ps) | 55.6, 44.7 | 55.3, 47.8 |
| clk_out duty cycle at 2.4 GHz (%) | 52.54 | 50.46 |
| clk_out duty cycle over every band run (%) | 52.07 to 52.92 | 50.26 to 51.46 |
| Input pair oxide (V) | 1.214 | 1.606 |

## Wire loads

The DCO is not drawn, so its wire loads are a layout estimate, itemised in the
cells with one capacitor a kind. Each item is an area and an edge length times
the kit's nominal capacitance to substrate, from the Magic technology file
(`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, extract section, style
ngspice). Every item is then scaled by the kit's field-oxide capacitance
factor of the corner, `sw_fox_cap` (1.19 at high capacitors, 0.81 at low,
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice`), so
the estimate is largest at ss and smallest at ff. Magic's own high and low
extraction variants move the edge figures, which carry most of the estimate,
by 12 to 22%. The floor plan behind the estimate:

- the coarse row holds the 31 units at 8 µm, both fixed halves and the fine
  couplers, 330 µm in all, with a 3 µm met4 rail for each tank node along it;
- the 130 fine units sit at 1.5 µm with 0.5 µm met2 rails, 205 µm long;
- the output buffer's input is 40 µm and the injection buffer's 80 µm of
  1 µm met3 away, and the coil's port 120 µm of 5 µm met5;
- a MIM capacitor's met3 bottom plate overlaps it by 0.14 µm on each edge.

| Item | Capacitors | Geometry a side | Nominal a side |
|---|---|---|---|
| Fixed capacitor's bottom plate | `dco_coarse` `cbfixp`, `cbfixn` | met3 18.77 × 18.77 µm | 7.44 fF |
| Tank rail across the coarse row | `dco_coarse` `cwrailp`, `cwrailn` | met4 3 × 330 µm | 32.8 fF |
| Cross-coupled pair | `dco_core` `cwpairp`, `cwpairn` | met1 drains 15 µm² and 103 µm of edge, met2 route 30 µm² and 62 µm, poly gate bar 4 µm² and 17 µm | 8.8 fF |
| Routes to both buffers | `dco_core` `cwbufp`, `cwbufn` | met3 1 × 120 µm | 11.5 fF |
| Run to the coil port | `dco_core` `cwcoilp`, `cwcoiln` | met5 5 × 120 µm and a 10 × 10 µm port | 15.7 fF |
| On each tank node | | | 76.2 fF |
| Coarse units' bottom plates | `dco_coarse_unit` `cbp`, `cbn` | met3 5.87 × 5.87 µm on each plate | 1.39 fF a plate |
| Fine couplers' bottom plates | `dco_fine` `cbfp`, `cbfn` | met3 40.28 × 40.28 µm on each rail | 26.7 fF |
| Fine rails | `dco_fine` `cwfp`, `cwfn` | met2 0.5 × 205 µm (17.3 fF) and 130 gate taps of 0.25 fF | 49.6 fF |
| Output buffer's coupling bottom plates | `outbuf` `cbgp`, `cbgn` | met3 3.48 × 3.48 µm on each gate | 0.72 fF |

The coarse units' bottom plates face the switch, so an on unit holds them at
its virtual ground, and only an off unit shows them, in series with its
capacitors.
The fine couplers' bottom plates face the rails, and the tank sees the rails'
76 fF through the 3.2 pF couplers. The estimate replaced 52 fF a side of
round figures, which had no bottom plate and no routing across the banks
(`doc/notes/dco-wire-estimate.md`).

## Frequency plan

The cap_mim_m3_1 moves by about ±11% between its corners and dominates the
tank, so every band moves by about 6% from tt to either extreme, and more at
the bottom of the range than at the top. Each switched unit is a fixed
capacitance, so both the band step and the fine step grow with the cube of the
frequency. Two rows pull against each other:

- the fine span in band steps is smallest at ss, where the MIM band step is
  largest against the varactor step;
- the fine step is largest at ff in band 31, the highest frequency of any
  corner.

The range must keep 1% of margin at both ends at every corner with the wire
estimate (`dco_low_margin`, at most 2.3166 GHz, and `dco_high_margin`, at
least 2.4846 GHz), so ss's top over ff's bottom must reach 1.0725. The fixed
capacitors, the unit capacitor, the switch and the varactor length set the
range so that ff reaches down to 2.3129 GHz and ss up to 2.4901 GHz, a ratio
of 1.0766. The span at ss is then 5% and the step at ff 8% inside their
limits, and the band-search residual at ss 59.5 of its 64 steps. A larger
unit widens the range and narrows the span in band steps, and a smaller fixed
capacitance raises ff's top band, where the fine step grows faster than the
cube of the frequency (`doc/notes/dco-fine-step-ff.md`).

## The `dco` bench

`benches/dco.py` runs the DCO cells with their real loads: the output buffer
into 150 fF, and the injection buffer into a copy of `div3`'s input (its
coupling and divider capacitors, gate resistor and three load gates), the same
copy that the injection buffer carries on its dummy side. An earlier form of
the bench with the ring itself in place of its input gave the same figures at
tt for 8% more CPU. `vbn` comes from the `bias` block. The injection buffer runs from a 1.2 V
bench supply through 1 Ω rather than the regulator, because its input
impedance barely moves with `vreg`. Every code line is driven through 2 kΩ, an estimate of a standard
cell's output resistance.

Each setting is its own transient from its own operating point, so the
plates and rails start settled. A 100 ps current pulse of 20 mA across the
tank starts the oscillation at about four fifths of its swing. The run settles for 2 ns
and is measured over the next 2 ns (6 ns for the two dither settings), with
trap steps of 8 ps. A 2 ns window holds four cycles of the lowest band at ss,
which is the least that gives a frequency from four rising crossings. A run
from a 1 mV kick at band 0 and fine 0, the lowest tank Q, gives the start-up
figures. It goes first in the deck that starts at band 0, and the kick is
then raised for the settings.

The bench runs 70 transients in four ngspice decks, two at a time, each in
its own process:

- the 64 band ends, split in order into two decks of about equal cost, with
  the start-up run counted as about two settings (bands 0 to 15 with the
  start-up, and 15 to 31);
- then, because they need the band table, the three codes of the sweep in
  one deck and the two dither settings in the other.

Every setting starts from its own operating point, so the split moves no
figure. Each deck adds one ngspice start to the CPU time. Three decks side by
side gave the same figures, but in CI, with every other bench running, each
process then took more CPU time (`DECKS` in `benches/dco.py`).

The frequency follows the swing, and the kick starts the swing below its
final level. We ran the bench on the cells of commit fcc5f5c with other
values of `SETTLE` and `KICK`, at ss and ff. Against a 12 ns settle, a 16 mA
kick with a 1 ns settle read the top band 3 to 4 MHz high and the ss fine
span 1.8% wide. A 24 mA kick with the 1 ns settle matched at ss but read the
ff fine step 3% low. The 20 mA kick with the 2 ns settle reads every row
within 1% of the 12 ns settle (the ff fine step 1.0% low, the ss overlap 1.0%
high), for about 1.3 times the CPU time of the band runs. A 3 ns settle with
the 16 mA kick came within 0.4%, for 1.6 times the CPU time. The band table and the code sweep use the same settle and window,
which lets the sweep take its end codes from the band runs. The dither step
compares two runs with the same window.

| Figure | Definition |
|---|---|
| `fmin_ghz`, `fmax_ghz` | lowest and highest frequency over every band at fine 0 and fine 128 |
| `overlap_pct` | smallest of f(b, 128) − f(b+1, 0) over the wider span of bands b and b+1, in percent |
| `fine_span_steps` | smallest of span(b) over the band step from b to b+1, the step being the mean of the steps at fine 0 and at fine 128 |
| `fine_step_khz` | largest change per fine unit: each band's span over 128, and the steepest point of a parabola through the 5-code sweep (0 to 128 by 32) at the band with the widest span |
| `dither_step_khz`, `dither_ratio` | half the change from no dither unit to both, at the band and code nearest 2.4 GHz, and its ratio to that band's fine step |
| `band_2g4`, `fine_2g4`, `fine_step_2g4_khz` | the band whose span holds 2.4 GHz nearest its middle code, the code (to 8 units) and the band's mean fine step |
| `search_residual_steps` | at that band, half the larger band step to a neighbour plus 2.4 GHz / (8 · 192), in fine steps, plus the acquisition gear's Kp of 8; it must stay within half the bank (64) |
| `amplitude_v` | peak differential swing at 2.4 GHz, with `amplitude_min_v` and `amplitude_max_v` over every band |
| `current_ma`, `power_mw` | DCO supply at 2.4 GHz, through the coil's centre tap and the cells' vdd |
| `gm_ms` | smaller gm of the pair at the operating point of band 0 |
| `startup_margin` | gm Rp / 2, with Rp from the envelope's growth rate s = (gm/2 − 1/Rp) / 2C after a 1 mV kick and C from the frequency and the 2 nH coil |
| `startup_ns` | time from the kick to 90% of the settled swing |
| `oxide_max_v` | largest of abs(Vgs), abs(Vgd) and abs(Vgb) over every measured window, of the pair, the tail, a switch of each bit, the varactors on lines 0, 127 and both dither lines, the output buffer's pair and the injection buffer's input devices; a comment names the device |
| `oxide_injbuf_v` | the same, of the injection buffer's input devices alone |
| `outbuf_power_mw`, `outbuf_rise_ps`, `outbuf_fall_ps`, `outbuf_duty_pct` | output buffer supply, 10 to 90% edges and duty cycle at vdd/2 on `clk_out`, at 2.4 GHz |

A run fails when a record holds fewer than four crossings, a probed node or
vector is missing, or ngspice reports an error.

### Top-band run

`python3 benches/dco.py --fine-step` runs the code sweep of band 31 alone
(codes 0 to 128 by 32, in one deck) with the same settle, window and loads,
and prints `fine_step_khz` as the larger of that band's average step and the
steepest point of its parabola. The fine step grows with the frequency, so the
top band holds the bench's largest step. It runs as the bench `dco_step`,
whose row `dco_fine_step_top` holds it to the specification's 300 kHz at tt
alone. The `dco` bench still judges `dco_fine_step` at every corner. At tt the
run reads exactly the full bench's figure, 242.8 kHz (`signoff sim
signoff/pecsamp.toml dco_step --corner tt`, schematic), in about 10 s of CPU
against about 115 s for the whole bench. It serves the planted fine-unit
fault (`tests/faults/fine_unit_double.patch`), which reads 474.7 kHz there
on a patched copy of the project. Any other argument is an error.

## Results

All figures are from the schematic, with junction areas and the itemised wire
estimate, in `signoff sim signoff/pecsamp.toml dco --corner CORNER -j 1`, one
corner a run, with the machine shared with other runs at a load average of
about 5 to 8. Every row of the specification on the DCO and the project's
own `dco_low_margin`, `dco_high_margin`, `dco_monotonic` and
`dco_search_residual` are met at every corner. The DCO's power at tt is over
the plan's 9.0 mW budget and the output buffer's over its 4.7 mW, both inside
the specification's 35 mW for the whole IP. The tail and its current are as
before the wire estimate.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency (GHz), at most 2.34 (2.3166 with 1% margin) | 2.1733 | 2.0413 | 2.3129 |
| Highest frequency (GHz), at least 2.46 (2.4846 with 1% margin) | 2.6297 | 2.4901 | 2.7809 |
| Smallest band overlap (%), at least 25 | 39.5 | 29.0 | 41.8 |
| Largest fine step (kHz), at most 300 | 242.8 | 207.5 | 275.3 |
| Smallest fine span (band steps), at least 1.33 | 1.649 | 1.402 | 1.713 |
| Largest gate-oxide voltage (V), at most 1.95 | 1.666 | 1.580 | 1.765 |
| Largest band step (MHz) | 18.46 | 18.03 | 19.36 |
| Band nearest 2.4 GHz | 18 | 27 | 7 |
| Fine code there | 40 | 24 | 48 |
| Fine step there (kHz) | 193.8 | 191.5 | 186.1 |
| Dither step there (kHz) | 191.7 | 188.7 | 184.5 |
| Dither step over fine step | 0.989 | 0.985 | 0.991 |
| Band-search residual plus Kp (fine steps), at most 64 | 52.4 | 59.5 | 48.4 |
| Swing at 2.4 GHz (V, peak differential) | 1.186 | 1.139 | 1.273 |
| Smallest swing, any band (V) | 0.977 | 0.775 | 1.199 |
| Largest swing, any band (V) | 1.336 | 1.207 | 1.488 |
| DCO current at 2.4 GHz (mA) | 5.322 | 5.105 | 5.862 |
| DCO power at 2.4 GHz (mW) | 9.58 | 8.73 | 11.08 |
| Pair gm at band 0 (mS) | 25.32 | 21.37 | 37.40 |
| Start-up loop gain gm Rp / 2 at band 0 | 2.51 | 2.01 | 3.47 |
| Build-up to 90% from 1 mV (ns) | 7.55 | 10.48 | 4.91 |
| Output buffer power (mW) | 5.19 | 4.82 | 5.85 |
| clk_out rise, 10 to 90% (ps) | 44.4 | 55.1 | 36.6 |
| clk_out fall, 90 to 10% (ps) | 37.4 | 47.8 | 29.4 |
| clk_out duty cycle at 2.4 GHz (%) | 49.77 | 50.24 | 48.55 |
| Injection buffer input oxide (V) | 1.156 | 1.128 | 1.198 |
| CPU time of the bench, two decks side by side (s) | 113.6 | 117.1 | 134.5 |
| Wall time of the bench, two decks side by side (s) | 59 | 61 | 68 |

The sweep at band 31 lies within 22 kHz (tt), 13 kHz (ss) and 48 kHz (ff) of
its parabola, under a fifth of a fine step.

The largest gate-oxide voltage of each device on the tank, over every
measured window of the same runs:

| Device | tt (V) | ss (V) | ff (V) |
|---|---|---|---|
| Pair `xm1` | 1.393 | 1.298 | 1.513 |
| Pair `xm2` | 1.393 | 1.298 | 1.511 |
| Tail `xm3` | 0.874 | 0.896 | 0.859 |
| Coarse switches | 1.666 | 1.580 | 1.765 |
| Fine varactors | 1.553 | 1.458 | 1.665 |
| Output buffer pair `xm1` | 1.277 | 1.347 | 1.198 |
| Output buffer pair `xm2` | 1.277 | 1.347 | 1.199 |
| Injection buffer `xnp` | 1.146 | 1.128 | 1.186 |
| Injection buffer `xpp` | 1.153 | 1.104 | 1.198 |
| Injection buffer dummy `xnn` | 1.151 | 1.127 | 1.190 |
| Injection buffer dummy `xpn` | 1.156 | 1.105 | 1.197 |

The on coarse switches set the largest oxide voltage at every corner. The
injection buffer stays below 1.2 V.

The degenerated tail's effect on the swing and the current against the plain
mirror is in `doc/notes/dco-oxide-crossing.md`, on the cells of that time.

The loop bench tunes the DCO itself. Near 2.4 GHz it will find a fine step of
186 to 194 kHz, and the band search's worst residual plus the acquisition
kick comes to 59.5 of the 64 steps available at ss. Against the tank before
the wire estimate, the bands nearest 2.4 GHz stayed the same (18, 27 and 7)
and their fine codes fell by 24 to 32, which the loop, spur, model and noise
benches see through their own band search and tuning runs.

The CPU time of the bench moves with the machine's load. The CI run of
c3e0c9e, with every other bench beside it, took 307 to 382 s a corner on the
tank before the wire estimate, and the runs above 114 to 135 s with a few
other runs on the machine. Earlier runs with three decks side by side took
more CPU time, because each ngspice process then runs slower on this
machine. At ff every operating point falls back to gmin stepping (the notes
in the ngspice logs of the ff run), which adds to the cost of each of the 70
transients there.

Not run yet: mismatch and the tank on the regulator's own `vreg`. The
crossings of supply and temperature are in `doc/crossings.md`. The phase
noise is the noise bench's.
