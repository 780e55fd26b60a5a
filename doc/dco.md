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

A fixed 26.6 × 26.6 µm MIM capacitor (1.42 pF at typical) across the tank sets
the top of the range. Below it sit 31 equal units, and bit k switches 2^k of
them, so every band step is the same unit and the bank is monotonic.

| Part | Size | Note |
|---|---|---|
| Unit capacitors | two `cap_mim_m3_1` of 5.53 × 5.53 µm | 61 fF each at typical, one from each tank node to its plate |
| Unit switch | `nfet_01v8`, W = 24 µm, L = 0.15 µm, 4 fingers | joins the two plates |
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

The buffer's rows in the Results table and the figures below come from the
`dco` bench with this buffer (`signoff sim signoff/pecsamp.toml dco --corner
CORNER`, and `signoff sim benches/crossings.toml dco --corner CORNER
--samples 0` at the crossings), schematic. Over every band run the duty
cycle at `clk_out` stays within 49.51 to 50.09% at tt, 49.79 to 50.27% at ss
and 48.46 to 49.03% at ff.

| Figure | `ss_cold` | `ss_passives_low` |
|---|---|---|
| Output buffer power (mW) | 4.00 | 5.29 |
| clk_out rise and fall (ps) | 55.8, 44.2 | 55.3, 47.6 |
| clk_out duty cycle at 2.4 GHz (%) | 52.29 | 50.46 |
| clk_out duty cycle over every band run (%) | 52.01 to 52.71 | 50.02 to 51.27 |
| Input pair oxide (V) | 1.218 | 1.585 |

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

The fixed capacitor, the unit capacitor and the varactor length set the range
so that ff still reaches down to 2.32 GHz and ss up to 2.49 GHz, with the span
at ss 8% and the step at ff 6% inside their limits.

## The `dco` bench

`benches/dco.py` runs the DCO cells with their real loads: the output buffer
into 150 fF, and the injection buffer into 17 fF, the input of `div3` (its
100 fF coupling capacitor in series with the three load gates). With the ring
itself in place of the capacitor every figure at tt came out the same, for 8%
more CPU (`signoff sim signoff/pecsamp.toml dco --corner tt`, both forms).
`vbn` comes from the `bias` block. The injection buffer runs from a 1.2 V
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

## Results

All figures are from the schematic, with junction areas and estimated wire
loads, in the `dco` bench of the CI run of c3e0c9e (`signoff sim
signoff/pecsamp.toml dco --corner CORNER` within `make test`), with the
degenerated and filtered tail and the output buffer with its capacitive input
divider and cross-coupled drivers. Every row of the specification on the DCO
is met at every corner. The DCO's power at tt is over the plan's 9.0 mW
budget and the output buffer's over its 4.7 mW, both inside the
specification's 35 mW for the whole IP.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency (GHz), at most 2.34 | 2.1793 | 2.0526 | 2.3121 |
| Highest frequency (GHz), at least 2.46 | 2.6088 | 2.4808 | 2.7437 |
| Smallest band overlap (%), at least 25 | 43.5 | 34.3 | 46.7 |
| Largest fine step (kHz), at most 300 | 238.0 | 204.7 | 258.3 |
| Smallest fine span (band steps), at least 1.33 | 1.766 | 1.516 | 1.876 |
| Largest gate-oxide voltage (V), at most 1.95 | 1.662 | 1.574 | 1.760 |
| Largest band step (MHz) | 16.86 | 16.84 | 17.06 |
| Band nearest 2.4 GHz | 18 | 27 | 7 |
| Fine code there | 72 | 48 | 72 |
| Fine step there (kHz) | 193.2 | 190.3 | 187.4 |
| Dither step there (kHz) | 192.8 | 189.2 | 187.8 |
| Dither step over fine step | 0.998 | 0.994 | 1.002 |
| Band-search residual plus Kp (fine steps), at most 64 | 50.3 | 57.4 | 46.1 |
| Swing at 2.4 GHz (V, peak differential) | 1.200 | 1.149 | 1.287 |
| Smallest swing, any band (V) | 1.007 | 0.821 | 1.219 |
| Largest swing, any band (V) | 1.329 | 1.204 | 1.470 |
| DCO current at 2.4 GHz (mA) | 5.332 | 5.109 | 5.865 |
| DCO power at 2.4 GHz (mW) | 9.60 | 8.74 | 11.08 |
| Pair gm at band 0 (mS) | 25.32 | 21.37 | 37.40 |
| Start-up loop gain gm Rp / 2 at band 0 | 2.57 | 2.10 | 3.43 |
| Build-up to 90% from 1 mV (ns) | 7.30 | 10.18 | 4.91 |
| Output buffer power (mW) | 5.19 | 4.82 | 5.86 |
| clk_out rise, 10 to 90% (ps) | 44.4 | 55.2 | 36.6 |
| clk_out fall, 90 to 10% (ps) | 37.3 | 47.8 | 29.3 |
| clk_out duty cycle at 2.4 GHz (%) | 49.84 | 50.34 | 48.58 |
| Injection buffer input oxide (V) | 1.174 | 1.149 | 1.195 |
| CPU time of the bench, two decks side by side (s) | 333.4 | 306.8 | 381.9 |
| Wall time of the bench, two decks side by side (s) | 189 | 178 | 220 |

The sweep at band 31 lies within 15 kHz (tt), 8 kHz (ss) and 5 kHz (ff) of
its parabola, under a tenth of a fine step, so five codes fix the slope well
inside the row's margin.

The largest gate-oxide voltage of each device on the tank, over every
measured window of the bench, from the same bench run on the tree before the
tail's gate filter, with the 1 ns settle:

| Device | tt (V) | ss (V) | ff (V) |
|---|---|---|---|
| Pair `xm1` | 1.390 | 1.283 | 1.510 |
| Pair `xm2` | 1.386 | 1.288 | 1.512 |
| Tail `xm3` | 0.890 | 0.913 | 0.874 |
| Coarse switches | 1.660 | 1.572 | 1.751 |
| Fine varactors | 1.558 | 1.453 | 1.671 |
| Output buffer pair `xm1` | 1.286 | 1.353 | 1.204 |
| Output buffer pair `xm2` | 1.286 | 1.352 | 1.203 |
| Injection buffer `xnp` | 1.166 | 1.134 | 1.197 |
| Injection buffer `xpp` | 1.142 | 1.073 | 1.192 |
| Injection buffer dummy `xnn` | 1.172 | 1.141 | 1.204 |
| Injection buffer dummy `xpn` | 1.148 | 1.070 | 1.194 |

The on coarse switches set the largest oxide voltage at every corner. The
injection buffer stays below 1.21 V.

Against the plain mirror, run in the same bench on the same cells, the
degenerated tail moves the swing at 2.4 GHz by +11.5% at tt (1.085 to
1.210 V), +1.9% at ss (1.135 to 1.157 V) and +20.8% at ff (1.072 to
1.295 V). The DCO's current moves by +10.5%, −0.9% and +23.8%
(`doc/notes/dco-oxide-crossing.md`).

The loop bench tunes the DCO itself. Near 2.4 GHz it will find a fine step of
191 to 196 kHz, and the band search's worst residual plus the acquisition
kick comes to 57 of the 64 steps available at ss.

The CPU time of the bench moves with the machine's load. The runs above
shared the machine at a load average of about 4 to 7. Earlier runs with
three decks side by side took more CPU time, because each ngspice process
then runs slower on this machine: three runs at tt took 288, 301 and 344 s
of CPU. At ff every operating point falls back to gmin stepping (the notes
in the ngspice logs of the ff run), which adds to the cost of each of the 70
transients there.

Not run yet: mismatch and the tank on the regulator's own `vreg`. The
crossings of supply and temperature are in `doc/crossings.md`. The phase
noise is the noise bench's.
