# Supply: bias and regulator

The bias gives every block its NMOS mirror gate `vbn` and gives the regulator a
filtered reference `vref`. The regulator `ldo` powers the divider's vreg domain
(`injbuf` and `div3` up to its level restorer) from the 1.8 V supply, and its
6-bit trim moves vreg in steps of about 7.3 mV so that the trim search can
centre the ring's lock range. vref follows the ring's speed over process and
temperature, so the ring's plateau lands near the same code at every corner.
Both blocks run from the same 1.8 V supply.

## Bias

The core is a beta multiplier. The diode `mn1` (nfet_01v8, W = 4 µm, L = 1 µm)
carries 40 µA, which is the mirror density of 10 µA per µm at L = 1 µm, so
`vbn` needs no trim. The degenerated device `mn2` is four times as wide at half
the current, with 8.45 kΩ of res_high_po in its source. The PMOS mirrors are
pfet_01v8_lvt at L = 2 µm and W = 32 µm (`mp2`) and 64 µm (`mp1`). A regular
pfet_01v8 needs about 1.3 V of source-gate voltage at this current and pushed
`mn2` into triode in the first design, so the lvt device is used.

`vref` comes from a replica of one ring load. `xmq` is the ring's pfet_01v8_lvt
(W = 0.92 µm, L = 0.7 µm) with its gate and drain at vss, and its source-gate
voltage `vr` at about 20 µA is close to the vreg at which the ring divides by
three. With an ideal current source the replica needs 15.7, 19.6 and 23.5 µA at
−40, 27 and 125 °C to sit at the middle of the tt plateau, and within 9% of
that at ss and ff (hand DC runs, schematic). A copy of the core's current would
not do, because it goes as 1/R² and moves the replica by 19% over the resistor
corners (`doc/notes/div3-island.md`).

The replica's current comes from a second, weak-inversion multiplier. `xmw1`
and eight units `xmw2` to `xmw9` (nfet_01v8_lvt, W = 50 µm, L = 1 µm) run at
a density ratio of 8, so the 28 kΩ resistor `xrw` carries n·Vt·ln(8)/R, about
75 mV and 2.6 µA at tt. That current rises with temperature as the replica
needs and follows the resistors only as 1/R. Every branch of its mirror is a
W = 4 µm, L = 2 µm pfet_01v8_lvt unit, and eight units feed the replica. The
copies take their gate through 500 kΩ with 2.5 pF to vdd, because the loop's
own gate line lags the supply by about 7% at 1 MHz. A weak pfet from the
core's gate line starts the loop with about 0.07 µA, and `en` low holds its
mirror off.

A res_high_po divider (350 kΩ and 400 kΩ) brings `vr` down to `vref` =
0.600 V at tt, and 15 pF of cap_mim_m3_1 on `vref` sets a pole near 57 kHz
against supply ripple.

A weak pfet (W = 0.42 µm, L = 15 µm) charges a kick node while `vbn` is low,
and the kick device pulls the PMOS gate line down until the loop carries
current. With `en` low, `vbn` is pulled to vss and the PMOS gate line to vdd.
`vbn` carries 10 pF of cap_mim_m3_1 against the DCO tail's kickback. The bias
draws 86 µA at tt.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5% |
| `en` | in | high enables, low pulls `vbn` to vss |
| `vbn` | out | NMOS mirror gate, 10 µA per µm of width at L = 1 µm at tt |
| `vref` | out | 0.600 V at tt, drives gates only, about 190 kΩ source resistance |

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
hardly moves with temperature and the upper edge moves most. vreg at a fixed
code must rise by about +330 ppm/K. The replica's current rises with
temperature and its threshold falls, and the bias bench measures vref rising
by +364 ppm/K at tt, +283 ppm/K at ss and +467 ppm/K at ff (at each corner's
supply). From these slopes, a code trimmed to the plateau middle at one end
gives the following vreg at the other end.

| Process | Trimmed at −40 °C, vreg at 125 °C | Trimmed at 125 °C, vreg at −40 °C |
|---|---|---|
| tt | 1.168 V (plateau 1.050 to 1.275 V) | 1.095 V (plateau 1.025 to 1.175 V) |
| ss | 1.270 V (plateau 1.150 to 1.425 V) | 1.229 V (plateau 1.125 to 1.300 V) |
| ff | 1.106 V (plateau 0.975 to 1.150 V) | 0.984 V (plateau 0.975 to 1.075 V) |

Every case stays inside the other end's plateau, by at least 9 mV (ff, trimmed
hot), which is more than half a code (3.6 mV) but less than the 25 mV to which
the plateau edges are known. The table scales vreg with vref alone, because
the ladder's ratio does not move with temperature. The stretch row
`div_drift_stretch` is judged on the divider's own bench (`doc/divider.md`).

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
segments of 292 Ω to 9.3 kΩ and a 24 kΩ bottom resistor, so the ladder draws
vref / 24 kΩ = 25 µA at every code. Each segment is shorted by an
nfet_01v8_lvt switch when its bit is low, so vreg rises by vref · 292 Ω / 24 kΩ
= 7.3 mV a code from 0.915 V at code 0. The range is narrow on purpose. Code
63 gives 1.307 V at ff, below the 1.35 V at which the ff ring starts to run at
two thirds of its input, while the ss plateau still ends about six codes below
code 63. The LSB segment sits lowest, which keeps every switch below 1 V, and
is two resistors in parallel, because a single 292 Ω one would be shorter than
its contact heads. The two upper switches have a pfet_01v8_lvt beside them.
Each segment is longer by its switch's typical on-resistance. The switches
carry the ladder current, so the trim inverters run from vdd through a 500 kΩ
and 10 pF filter, because ripple on the switch gates would otherwise reach vreg
through the on-resistance.

A switch that opens leaves its channel charge on the ladder's low end. Without
a remedy fb fell by 0.17 V at every rising LSB, and at the end of a 30 ns code
vreg sat 30 to 37 mV above its settled value at the odd codes from 57 to 63 at
ff (hand run of bias and regulator on a 6 kΩ load, schematic). With a 41 kΩ
bottom resistor the excess was 50 to 70 mV, enough to reach the two-thirds
lock at code 63 in the divider bench. With the dummies vreg sits within 7 mV
of its settled value in the same hand run. Every switch therefore has a dummy nfet with drain and source on its
lower node, driven in antiphase by an inverter on the same filtered supply.
The dummies of bits 0 to 3 are as wide as their switches, and those of bits 4
and 5 half as wide, because the pfets beside those switches already return
part of the charge.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5% |
| `en` | in | low turns the pass device and the amplifier tail off |
| `vbn` | in | tail mirror gate from `bias` |
| `vref` | in | 0.600 V at tt from `bias` |
| `trim0` to `trim5` | in | binary trim code, `trim5` is the MSB, a higher code gives a higher vreg |
| `vreg` | out | 0.915 V + 7.3 mV per code at tt, see the trim law below |

## Benches

`benches/bias.sp` prints `vref` at 1.71, 1.80 and 1.89 V and its line
sensitivity, the Vds − Vdsat of each core device and of the PTAT loop's
`xmw2`, `xpw2` and replica copy `xpw3` at 1.71 V at the corner's temperature
and at −40 and 125 °C (`sat_margin_min_v` is the smallest of all), the
temperature law of `vref`, its supply rejection at 1 MHz, the start-up time of
`vbn` and `vref` from `en` and that of `vbn` from a 10 µs supply ramp.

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

All figures are from the schematic, at the corners of `signoff/pecsamp.toml`,
with the replica reference and the 7.3 mV ladder. The bias figures are from
`signoff sim signoff/pecsamp.toml bias` and the regulator figures from
`signoff sim signoff/pecsamp.toml ldo` at each corner.

| Bias figure | tt | ss | ff |
|---|---|---|---|
| `vbn` | 0.868 V | 0.891 V | 0.853 V |
| `vref` | 0.602 V | 0.642 V | 0.570 V |
| `vref` line sensitivity | 36.4 mV/V | 43.4 mV/V | 34.5 mV/V |
| `vref` at −40 / 125 °C | 0.587 / 0.623 V | 0.613 / 0.642 V | 0.570 / 0.616 V |
| `vref` temperature slope | +364 ppm/K | +283 ppm/K | +467 ppm/K |
| `vref` for 1 V of supply at 1 MHz | −54.1 dB | −53.7 dB | −52.2 dB |
| Smallest Vds − Vdsat at 1.71 V, −40 to 125 °C | 0.27 V (`pw3`, 125 °C) | 0.25 V (`pw3`, 125 °C) | 0.21 V (`mp2`, 125 °C) |
| Smallest of `mn2`, `mp1` | 0.53 V | 0.57 V | 0.46 V |
| Supply current | 86.5 µA | 92.1 µA | 85.4 µA |
| `vbn` to 90% after `en` | 0.20 µs | 0.43 µs | 0.08 µs |
| `vref` to 90% after `en` | 15.2 µs | 16.4 µs | 12.3 µs |
| `vbn` to 90% with a 10 µs supply ramp | 6.6 µs | 6.8 µs | 6.4 µs |

`vbn` is the same as with the previous reference at every corner. `vref`
now differs by 1.13 between ss and ff, where the ring's plateau middle differs
by 1.26, and the trim takes the rest, 18 codes between the ss and ff trim
codes of the divider bench. Most of the remainder comes from the resistors,
because the replica's current goes as 1/R. `vref` takes 12 to
16 µs to settle after `en`, against a few µs before, because the PTAT loop
starts from 0.07 µA and the copies' gate filter and the 15 pF reference filter
follow it. The sequencer's `power_wait` of 2 µs is shorter than that.

| Regulator figure | tt | ss | ff |
|---|---|---|---|
| Codes that divide by three (sweep) | 16 to 40 | 24 to 52 | 16 to 28 |
| Trimmed code | 28 | 38 | 22 |
| Lowest swept code at which d3 toggles, and the trimmed code's distance from it | 4, 24 codes | 4, 34 codes | 4, 18 codes |
| Divider load in the ripple run | 177 µA | 214 µA | 157 µA |
| Own current (amplifier, ladder, trim inverters) | 42.2 µA | 40.3 µA | 45.6 µA |
| DC loop gain, stopped / running | 66.4 / 62.3 dB | 58.7 / 57.2 dB | 69.8 / 65.0 dB |
| Phase margin, stopped / running | 52.4 / 50.5° | 52.1 / 54.2° | 53.2 / 48.9° |
| Crossover, stopped / running | 2.2 / 6.6 MHz | 1.4 / 4.6 MHz | 3.3 / 8.9 MHz |
| `ripple_mv`, 1 MHz on vreg for 20 mV on the supply | 0.32 mV | 0.66 mV | 0.19 mV |
| d3 at 800 MHz through the ripple run | yes | yes | yes |
| One-code step on the unloaded copy, settled within 1 mV | 7.6 mV, 0.33 µs | 8.3 mV, 0.17 µs | 7.6 mV, 0.21 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.313 V | 63, 0.224 V | 63, 0.383 V |
| CPU time of the run, one core | not taken | 377 s | 385 s |

The sweep steps every fourth code from 12 to 52 and at ss still divides at 52,
so the trimmed code there is the middle of a run cut by the sweep's end. The
divider bench finds the ss plateau from 22 to 57.

The trim law under the running load, from the bench's second regulator:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.918 V | 0.985 V | 0.868 V |
| 8 | 0.976 V | 1.045 V | 0.924 V |
| 16 | 1.034 V | 1.108 V | 0.979 V |
| 24 | 1.093 V | 1.169 V | 1.035 V |
| 32 | 1.151 V | 1.233 V | 1.090 V |
| 40 | 1.210 V | 1.294 V | 1.146 V |
| 48 | 1.268 V | 1.356 V | 1.201 V |
| 56 | 1.326 V | 1.417 V | 1.257 V |
| 63 | 1.377 V | 1.466 V | 1.307 V |
| mean step | 7.28 mV | 7.64 mV | 6.97 mV |

### Crossings

The bias bench at the four crossings, from the schematic, from `signoff sim
benches/crossings.toml bias --corner CORNER`:

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| `vref` | 0.613 V | 0.608 V | 0.703 V | 0.529 V |
| `vref` line sensitivity | 36.7 mV/V | 41.4 mV/V | 72.8 mV/V | 31.1 mV/V |
| `vref` for 1 V of supply at 1 MHz | −55.1 dB | −50.3 dB | −42.8 dB | −58.1 dB |
| Smallest Vds − Vdsat at 1.71 V | 0.25 V | 0.21 V | 0.10 V (`pw3`, 125 °C) | 0.19 V |
| `vref` to 90% after `en` | 21.6 µs | 8.6 µs | 10.3 µs | 19.1 µs |

At `ss_passives_low` the replica sits highest, 1.32 V at 125 °C, and leaves
the copies only 0.10 V of margin at 1.71 V. Their output conductance then
passes more supply ripple to `vref`.

The ldo bench at the crossings, from the schematic, from `signoff sim
benches/crossings.toml ldo --corner CORNER --samples 0 -j 1`:

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| Codes that divide by three (sweep), trimmed code | 28, 36 to 48, 42 | 12 to 28, 20 | 16 to 36, 26 | 28, 36 to 40, 38 |
| DC loop gain, stopped / running | 67.6 / 63.2 dB | 39.5 / 54.0 dB | 86.5 / 58.9 dB | 66.8 / 63.5 dB |
| Phase margin, stopped / running | 55.0 / 46.5° | 74.3 / 55.3° | 51.2 / 53.6° | 54.4 / 50.0° |
| Crossover, stopped / running | 2.2 / 7.1 MHz | 1.8 / 5.8 MHz | 2.3 / 6.2 MHz | 1.9 / 6.5 MHz |
| `ripple_mv` | 0.22 mV | 0.15 mV | 0.22 mV | 0.26 mV |
| d3 at 800 MHz through the ripple run | yes | yes | yes | yes |
| One-code step on the unloaded copy, settled within 1 mV | 8.1 mV, 0.30 µs | 6.6 mV, 0.14 µs | 7.1 mV, 0.30 µs | 7.7 mV, 0.32 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.288 V | 63, 0.299 V | 58, 0.119 V | 63, 0.479 V |
| Law at code 0 / 63 | 0.935 / 1.402 V | 0.939 / 1.391 V | 1.088 / 1.606 V | 0.804 / 1.211 V |
| CPU time of the run, one core | 305 s | 246 s | 263 s | 332 s |

At `ss_cold` and `ff_passives_high` code 32 did not lock in the sweep, because
vreg dips after the MSB step, so the trimmed code comes from the run above it.
At `ff_passives_high` that is code 38, against 31 from the divider bench,
whose one-code walk finds the plateau from 21 to 42.

At `ss_passives_low` codes 59 to 63 keep less than 30 dB of loop gain at
1.69 V. The ring's plateau there ends at code 36 in the divider bench.

## Not covered

- The ldo bench finds the trimmed code to two codes. Its swept vreg values are
  not settled, and after the MSB step (code 28 to 32) vreg can dip below the
  previous code's value, so code 32 can read as unlocked inside a plateau.
  Its sweep ends at code 52, below the top of the ss plateau (57).
- The ldo bench took 377 and 385 CPU seconds at ss and ff with the present
  cells, above its share of 4 minutes. The previous cells took 197 to 260 s
  in an earlier run, which was not repeated on the same machine load.
- The loop gain with the divider running is an AC analysis with the divider's
  average current as a resistor, not a periodic analysis of the running ring.
- The bias and ldo benches were not run with mismatch. The divider bench's
  two mismatch samples at tt draw mismatch in both blocks as well
  (`doc/divider.md`). The crossings are run by `make crossings` and reported
  in `doc/crossings.md`, whose figures are of the previous reference and
  ladder.
