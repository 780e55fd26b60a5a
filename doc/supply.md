# Supply: bias and regulator

The bias gives every block its NMOS mirror gate `vbn` and gives the regulator a
filtered reference `vref`. The regulator `ldo` powers the divider's vreg domain
(`injbuf` and `div3` up to its level restorer) from the 1.8 V supply, and its
6-bit trim moves vreg in steps of about 12.5 mV so that the trim search can
centre the ring's lock range. Both blocks run from the same 1.8 V supply.

## Bias

The core is a beta multiplier. The diode `mn1` (nfet_01v8, W = 4 µm, L = 1 µm)
carries 40 µA, which is the mirror density of 10 µA per µm at L = 1 µm, so
`vbn` needs no trim. The degenerated device `mn2` is four times as wide at half
the current, with 8.45 kΩ of res_high_po in its source. The PMOS mirrors are
pfet_01v8_lvt at L = 2 µm and W = 32 µm (`mp2`, `mp3`) and 64 µm (`mp1`). A
regular pfet_01v8 needs about 1.3 V of source-gate voltage at this current and
pushed `mn2` into triode in the first design, so the lvt device is used.

`mp3` copies 20 µA into a res_high_po resistor `ra` (8.9 kΩ) in series with a
diode `md` (nfet_01v8, W = 16 µm, L = 1 µm) in weak inversion. The diode's
voltage falls with temperature and the drop across `ra` rises with the
multiplier's current, and their sum `vr` rises by about +330 ppm/K at tt, which
is the slope the ring needs (see below). A res_high_po divider (150 kΩ and
400 kΩ) brings `vr` down to `vref` = 0.600 V at tt, and 15 pF of cap_mim_m3_1
on `vref` sets a pole near 97 kHz against supply ripple.

A weak pfet (W = 0.42 µm, L = 15 µm) charges a kick node while `vbn` is low,
and the kick device pulls the PMOS gate line down until the loop carries
current. With `en` low, `vbn` is pulled to vss and the PMOS gate line to vdd.
`vbn` carries 10 pF of cap_mim_m3_1 against the DCO tail's kickback. The bias
draws 80 µA at tt.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5% |
| `en` | in | high enables, low pulls `vbn` to vss |
| `vbn` | out | NMOS mirror gate, 10 µA per µm of width at L = 1 µm at tt |
| `vref` | out | 0.600 V at tt, drives gates only, about 109 kΩ source resistance |

Note that the mirror current follows the multiplier's temperature law. A
W = 2 µm, L = 1 µm nfet_01v8 at 0.6 V of drain carries 15.2, 19.0 and 23.6 µA
at −40, 27 and 125 °C at tt, and 12.6 µA at ss and −40 °C. The blocks that
mirror `vbn` (DCO tail, output buffer, regulator tail) see the same ratios.

## Temperature law of vreg

At fixed supply the ring slows as it warms, so vreg must rise with temperature
for a ring trimmed at one temperature end to stay in lock at the other. We
measure the ring's lock plateau at both ends with the `ring_plateau` bench
(`benches/ring_plateau.py`, run by `make ring-temperature` at each corner with
`--at temp=-40,125`): `injbuf`, `div3` and `tspc_div4` injected at 2.4 GHz
with 0.55 V peak on each tank node through 140 Ω, as the loop bench's trim run
does, with vreg from a stiff source through 5 Ω and 100 pF. vreg steps by
25 mV every 40 ns, and a step counts as locked when d3 and the ring node both
run at 800 MHz within 0.3% over their last 12 periods. The plateau edges are
therefore known to 25 mV.

| Process, vdd | −40 °C | 125 °C | Middle, −40 to 125 °C |
|---|---|---|---|
| tt, 1.80 V | 1.025 to 1.175 V | 1.050 to 1.275 V | +62.5 mV, +335 ppm/K |
| ss, 1.71 V | 1.125 to 1.300 V | 1.150 to 1.425 V | +75 mV, +364 ppm/K |
| ff, 1.89 V | 0.975 to 1.075 V | 0.975 to 1.150 V | +37.5 mV, +221 ppm/K |

The figures are from `make ring-temperature` on the schematic. The lower edge
hardly moves with temperature and the upper edge moves most. We set vref, and
with it vreg at a fixed code, to rise by about +330 ppm/K. The bias bench
measures +328 ppm/K at tt, +237 ppm/K at ss and +482 ppm/K at ff (at each
corner's supply). From these slopes, a code trimmed to the plateau middle at
one end gives the following vreg at the other end.

| Process | Trimmed at −40 °C, vreg at 125 °C | Trimmed at 125 °C, vreg at −40 °C |
|---|---|---|
| tt | 1.161 V (plateau 1.050 to 1.275 V) | 1.102 V (plateau 1.025 to 1.175 V) |
| ss | 1.260 V (plateau 1.150 to 1.425 V) | 1.239 V (plateau 1.125 to 1.300 V) |
| ff | 1.107 V (plateau 0.975 to 1.150 V) | 0.984 V (plateau 0.975 to 1.075 V) |

Every case stays inside the other end's plateau, by at least 9 mV (ff, trimmed
hot), which is more than the half step of a whole code (6.25 mV) but less than
the 25 mV to which the plateau edges are known. The table scales vreg
with vref alone, because the ladder's ratio does not move with temperature. The
stretch row `div_drift_stretch` is judged on the divider's own bench,
which this note does not run.

## Regulator

The error amplifier is a five-transistor OTA with no gain cap. The input pair is
nfet_05v0_nvt (native, W = 20 µm, L = 4 µm), whose gate-source voltage near 0 V
leaves the tail about 0.5 V of headroom under `vref`. The load is a
pfet_01v8_lvt mirror at W = 20 µm, L = 2 µm, wide enough that its diode sits
close to the pass gate's voltage, which keeps the systematic offset small. The
tail carries 20 µA from `vbn`. The amplifier's DC gain is about 45 dB.

The pass device is pfet_01v8_lvt, W = 200 µm, L = 1 µm. At L = 0.5 µm the ff
device at 125 °C carried the ladder's whole current with its gate within 0.11 V
of vdd, where the amplifier's load `xld2` leaves saturation, and the regulator
with only its ladder as load kept 19 dB of loop gain
(`doc/notes/ldo-idle-leakage.md`). The longer device costs about 27 mV of
dropout at ss and no current. The loop is compensated at the pass gate:

- 2.5 pF of cap_mim_m3_1 from the gate to vdd makes the gate pole dominant and
  keeps the gate following supply ripple above the loop's bandwidth.
- 90 pF of cap_mim_m3_1 sits behind 1.5 kΩ of res_high_po, whose zero near
  1.2 MHz cancels the output pole, so the loop holds with the divider stopped
  (the ladder alone as load) and running.
- 3 pF sits directly on vreg for the ring's current pulses. A larger direct
  capacitor moves the third pole onto the crossover. With 5 pF the phase margin
  with the divider running was 43° at ff.

The feedback ladder is res_high_po: a fixed top resistor, six binary-weighted
segments of 500 Ω to 16 kΩ and a 24 kΩ bottom resistor, so the ladder draws
vref / 24 kΩ = 25 µA at every code. Each segment is shorted by an
nfet_01v8_lvt switch when its bit is low, so vreg rises by vref · 500 Ω / 24 kΩ
= 12.5 mV a code. The LSB segment sits lowest, which keeps every switch below
1 V, and the two upper switches have a pfet_01v8_lvt beside them. Each segment
is longer by its switch's typical on-resistance. The switches carry the ladder
current, so the trim inverters run from vdd through a 500 kΩ and 10 pF filter,
because ripple on the switch gates would otherwise reach vreg through the
on-resistance.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5% |
| `en` | in | low turns the pass device and the amplifier tail off |
| `vbn` | in | tail mirror gate from `bias` |
| `vref` | in | 0.600 V at tt from `bias` |
| `trim0` to `trim5` | in | binary trim code, `trim5` is the MSB, a higher code gives a higher vreg |
| `vreg` | out | 0.80 V + 12.5 mV per code at tt, see the trim law below |

## Benches

`benches/bias.sp` prints `vref` at 1.71, 1.80 and 1.89 V and its line
sensitivity, each core device's Vds − Vdsat at 1.71 V at the corner's
temperature and at −40 and 125 °C (`sat_margin_min_v` is the smallest of all),
the temperature law of `vref`, its supply rejection at 1 MHz and the start-up
time from `en` and from a 10 µs supply ramp.

`benches/ldo.sp` puts bias and regulator on one supply behind 1 Ω and loads the
regulator with `injbuf`, `div3` and `tspc_div4`, injected at 2.4 GHz as above.
It runs as follows:

1. A transient holds code 4 for 80 ns and then steps every fourth code from 12
   to 52, 55 ns each, and judges lock over the last 22 ns of each code as the
   trim run does. Its 16 ps time step gives 78 points a cycle of d3 and the
   ring node, the two signals whose periods are judged. The trimmed code is the
   middle of the longest run of locked codes, rounded down, so it is known to
   two codes. vreg is not fully settled within 55 ns, so the swept vreg values
   are printed but not used as the law.
2. A second regulator on the same bias and supply, with only its ladder as
   load, gives the stopped loop gain. The loop gain is read as
   T = x / (1 − x), with x the feedback node's response to an AC signal on its
   `vref` pin.
3. With the trimmed code on both regulators and 20 mV at 1 MHz on the supply, a
   1.15 µs transient gives `ripple_mv`, the 1 MHz amplitude of vreg from a
   least-squares fit of offset, slope, sine and cosine over the last 1 µs. The
   copy steps up one code at 0.6 µs for the settling time. This run uses a 32 ps
   time step, 13 points a cycle at 2.4 GHz and 39 at 800 MHz, and the bench
   checks that d3 still runs at 800 MHz through it (`ripple_run_divides`). The
   main regulator's average current in this run, less the copy's own current,
   is the divider's load.
4. The copy then takes that load as a resistor and gives the running loop gain,
   the trim law at every eighth code and at code 63, and at 1.69 V the highest
   code whose DC loop gain is still 30 dB.

### Run time

The two transients take nearly all of the bench's CPU time, and neither can be
made shorter. We ran the previous deck's two transients by hand at tt, the
ripple run at the trimmed code 24, with their waveforms saved. vreg was still
rising at the end of the 80 ns lead-in, and the ring locked 22 to 26 ns after
the step into codes 20 and 24, against the 33 ns left before the judged
window. Refitting the ripple run's vreg over a 1 µs window that starts at
0.10 or 0.05 µs instead of 0.15 µs gave 0.41 and 0.58 mV instead of 0.34 mV,
because vreg still carries its start-up drift.

We coarsened the time steps instead. The previous deck ran the sweep at 8 ps
and the ripple run at 16 ps. Against it, the present deck finds the same
locked codes at every corner. The swept vreg values moved by at most 0.7 mV,
and the worst period error of a locked code by at most 0.17 · 10⁻³ against the
3 · 10⁻³ that counts as lock. The divider load moved by at most 0.5%, and
`ripple_mv` by 0.2% (tt), 0.4% (ss) and 0.1% (ff), each upwards.

The CPU times below are user and system time of `signoff sim
signoff/pecsamp.toml ldo` at each corner, one core a run, on a machine shared
with other runs.

| CPU time, one core | tt | ss | ff |
|---|---|---|---|
| Previous deck | 398 s | 401 s | 459 s |
| Present deck | 260 s | 197 s | 255 s |

## Results

All figures are from the schematic, at the corners of `signoff/pecsamp.toml`.
The bias figures are from `signoff sim signoff/pecsamp.toml bias` and the
regulator figures from `signoff sim signoff/pecsamp.toml ldo` at each corner,
run with the L = 1 µm pass device.

| Bias figure | tt | ss | ff |
|---|---|---|---|
| `vbn` | 0.868 V | 0.891 V | 0.853 V |
| `vref` | 0.601 V | 0.613 V | 0.594 V |
| `vref` line sensitivity | 27.1 mV/V | 29.9 mV/V | 25.0 mV/V |
| `vref` at −40 / 125 °C | 0.590 / 0.623 V | 0.590 / 0.613 V | 0.594 / 0.643 V |
| `vref` temperature slope | +328 ppm/K | +237 ppm/K | +482 ppm/K |
| `vref` for 1 V of supply at 1 MHz | −53.6 dB | −55.7 dB | −51.5 dB |
| Smallest Vds − Vdsat at 1.71 V, −40 to 125 °C | 0.29 V (`mp2`, 125 °C) | 0.38 V (`mp2`, 125 °C) | 0.21 V (`mp2`, 125 °C) |
| Smallest of `mn2`, `mp1`, `mp3` | 0.53 V | 0.57 V | 0.46 V |
| Supply current | 80.6 µA | 85.5 µA | 79.1 µA |
| `vbn` to 90% after `en` | 0.19 µs | 0.43 µs | 0.09 µs |
| `vbn` to 90% with a 10 µs supply ramp | 6.6 µs | 6.8 µs | 6.4 µs |

| Regulator figure | tt | ss | ff |
|---|---|---|---|
| Codes that divide by three (sweep) | 20 to 28 | 36 to 48 | 20 |
| Trimmed code | 24 | 42 | 20 |
| Lowest swept code at which d3 toggles, and the trimmed code's distance from it | 4, 20 codes | 4, 38 codes | 4, 16 codes |
| Divider load in the ripple run | 171 µA | 237 µA | 162 µA |
| Own current (amplifier, ladder, trim inverters) | 42.2 µA | 39.0 µA | 47.0 µA |
| DC loop gain, stopped / running | 66.5 / 62.4 dB | 58.6 / 54.9 dB | 69.0 / 64.6 dB |
| Phase margin, stopped / running | 54.6 / 56.4° | 51.8 / 61.4° | 56.1 / 53.7° |
| Crossover, stopped / running | 2.2 / 6.7 MHz | 1.3 / 4.1 MHz | 3.5 / 9.5 MHz |
| `ripple_mv`, 1 MHz on vreg for 20 mV on the supply | 0.39 mV | 0.79 mV | 0.16 mV |
| d3 at 800 MHz through the ripple run | yes | yes | yes |
| One-code step on the unloaded copy, settled within 1 mV | 12.7 mV, 0.35 µs | 13.7 mV, 0.40 µs | 13.1 mV, 0.21 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.104 V | 59, 0.122 V | 63, 0.119 V |
| Trimmed code below that highest code | 39 codes | 17 codes | 43 codes |

At ff the sweep found only code 20 dividing by three, against 16 to 20 with
the 0.5 µm pass device. The sweep's vreg has not settled within a code's
55 ns. With code 16 held for 300 ns at ff (a hand run of the bench's deck with
the copy removed), d3 and the ring node ran at 800 MHz within 0.3% in every
22 ns window, within 0.01% from 113 ns on, so code 16 still lies on the
plateau.

The trim law under the running load, from the bench's second regulator:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.801 V | 0.822 V | 0.790 V |
| 8 | 0.901 V | 0.924 V | 0.890 V |
| 16 | 1.001 V | 1.026 V | 0.989 V |
| 24 | 1.101 V | 1.128 V | 1.088 V |
| 32 | 1.201 V | 1.230 V | 1.186 V |
| 40 | 1.301 V | 1.331 V | 1.286 V |
| 48 | 1.401 V | 1.433 V | 1.384 V |
| 56 | 1.501 V | 1.533 V | 1.484 V |
| 63 | 1.587 V | 1.616 V | 1.572 V |
| mean step | 12.48 mV | 12.59 mV | 12.41 mV |

Against the 0.5 µm pass device the law is lower by 1.0 to 1.6 mV at tt, 1.6 to
3.0 mV at ss and 0.8 to 1.3 mV at ff, less than a quarter of a code. The pass
gate now sits closer to the voltage of the load mirror's diode, so the
amplifier's systematic offset is smaller.

### Crossings

At the crossing `ff_hot_low` (ff, 1.71 V, 125 °C, low passives) the
0.5 µm pass device left the regulator with 19.3 dB of loop gain when only its
ladder loaded it. The figures below are from the schematic, from `signoff sim
benches/crossings.toml ldo --corner ff_hot_low --samples 0` with each pass
device.

| Figure at `ff_hot_low` | L = 0.5 µm | L = 1 µm |
|---|---|---|
| Codes that divide by three (sweep), trimmed code | 12 to 20, 16 | 16 to 20, 18 |
| Own current | 58.4 µA | 55.7 µA |
| DC loop gain, stopped / running | 19.3 / 36.4 dB | 38.4 / 53.2 dB |
| Phase margin, stopped / running | 108.3 / 61.3° | 75.3 / 59.7° |
| Crossover, stopped / running | 0.67 / 7.7 MHz | 1.9 / 6.1 MHz |
| `ripple_mv` | 0.23 mV | 0.12 mV |
| One-code step on the unloaded copy, settled within 1 mV | 11.0 mV, 0.41 µs | 12.7 mV, 0.11 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 47, 0.211 V | 53, 0.138 V |
| Law at code 0 / 16 / 32 / 63 | 0.868 / 1.078 / 1.288 / 1.675 V | 0.856 / 1.068 / 1.279 / 1.666 V |

The law with the 0.5 µm device read 9 to 12 mV higher from code 0 to 32,
because its running loop gain was only 36 dB. The trimmed code is now two codes
higher.

The other three crossings with the 1 µm device, from the schematic, from
`signoff sim benches/crossings.toml ldo --samples 0` at each:

| Figure | `ss_cold` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|
| Codes that divide by three (sweep), trimmed code | 36 to 40, 38 | 20 to 32, 26 | 20 to 24, 22 |
| DC loop gain, stopped / running | 67.5 / 63.0 dB | 83.9 / 59.2 dB | 66.9 / 63.8 dB |
| Phase margin, stopped / running | 56.7 / 54.0° | 53.1 / 59.3° | 58.1 / 54.6° |
| `ripple_mv` | 0.38 mV | 0.36 mV | 0.30 mV |
| One-code step on the unloaded copy, settled within 1 mV | 13.0 mV, 0.35 µs | 12.2 mV, 0.33 µs | 12.9 mV, 0.33 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.131 V | 44, 0.127 V | 63, 0.200 V |

## Not covered

- The ldo bench finds the trimmed code to two codes. Its swept vreg values are
  not settled, and after the MSB step (code 28 to 32) vreg can dip below the
  previous code's value, so code 32 read as unlocked inside the ss plateau.
- The ldo bench takes up to 4.3 CPU minutes a corner, above its share of 4.
- The loop gain with the divider running is an AC analysis with the divider's
  average current as a resistor, not a periodic analysis of the running ring.
- Mismatch has not been run on either block. The crossings are run by `make
  crossings` and reported in `doc/crossings.md`.
