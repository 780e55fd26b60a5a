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
W = 16 µm, L = 4 µm pfet_01v8_lvt unit, and eight units feed the replica. The
units are long for output resistance and wide for a low saturation voltage,
because with ss devices, low resistors and 125 °C the replica leaves the
copies under 0.4 V of drain-source voltage at 1.71 V
(`doc/notes/bias-line-crossing.md`). The copies take their gate through
500 kΩ with 2.5 pF to vdd, because the loop's own gate line lags the supply
by about 7% at 1 MHz. A weak pfet from the
core's gate line starts the loop with about 0.07 µA, and `en` low holds its
mirror off.

A res_high_po divider (350 kΩ and 400 kΩ) brings `vr` down to `vref` =
0.600 V at tt, and 15 pF of cap_mim_m3_1 on `vref` sets a pole near 57 kHz
against supply ripple.

A weak pfet (W = 0.42 µm, L = 15 µm) charges a kick node while `vbn` is low,
and the kick device pulls the PMOS gate line down until the loop carries
current. With `en` low, `vbn` is pulled to vss and the PMOS gate line to vdd.
`vbn` carries 10 pF of cap_mim_m3_1 against the DCO tail's kickback. The bias
draws 87 µA at tt.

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
with 0.55 V peak on each tank node through 140 Ω, as the settled trim search of
`benches/trim.py` does, with vreg from a stiff source through 5 Ω and 100 pF. vreg steps by
25 mV every 40 ns, and a step counts as locked when d3 and the ring node both
run at 800 MHz within 0.3% over their last 12 periods. The plateau edges are
therefore known to 25 mV.

| Process, vdd | −40 °C | 125 °C | Middle, −40 to 125 °C |
|---|---|---|---|
| tt, 1.80 V | 1.100 to 1.200 V | 1.100 to 1.250 V | +25 mV, +130 ppm/K |
| ss, 1.71 V | 1.225 to 1.325 V | 1.225 to 1.375 V | +25 mV, +118 ppm/K |
| ff, 1.89 V | 1.000 to 1.125 V | 1.025 to 1.125 V | +12.5 mV, +71 ppm/K |

The figures are from `make ring-temperature` on the cells of commit 8df94eb
(schematic). The lower edge hardly moves with temperature and the upper edge
moves most. vreg at a fixed code must rise by about +70 to +130 ppm/K. The replica's current rises with
temperature and its threshold falls, and the bias bench measures vref rising
by +365 ppm/K at tt, +293 ppm/K at ss and +463 ppm/K at ff (at each corner's
supply, `signoff sim signoff/pecsamp.toml bias`). From these slopes and the
plateaus of `make ring-temperature`, a code trimmed to the plateau middle at one end
gives the following vreg at the other end.

| Process | Trimmed at −40 °C, vreg at 125 °C | Trimmed at 125 °C, vreg at −40 °C |
|---|---|---|
| tt | 1.221 V (plateau 1.100 to 1.250 V) | 1.106 V (plateau 1.100 to 1.200 V) |
| ss | 1.338 V (plateau 1.225 to 1.375 V) | 1.239 V (plateau 1.225 to 1.325 V) |
| ff | 1.147 V (plateau 1.025 to 1.125 V) | 0.996 V (plateau 1.000 to 1.125 V) |

At tt and ss every case stays inside the other end's plateau, by at least
6 mV (tt, trimmed hot), less than the 25 mV to which the plateau edges are
known. At ff both cases leave it, by 22 mV above when trimmed cold and 4 mV
below when trimmed hot: vref rises by about +460 ppm/K there, against the
+71 ppm/K that the plateau's middle moves. The table scales vreg with vref alone, because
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
two thirds of its input, while the ss plateau ends at code 49 in the ldo
bench. The LSB segment sits lowest, which keeps every switch below 1 V, and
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
`vbn` and `vref` from `en` and that of `vbn` from a 10 µs supply ramp. This
build of ngspice gives only elapsed time from `rusage`, so the deck ends by
starting a child that reads the simulator's user and system time from its
`/proc` entry and prints it as `cpu_s`.

`benches/ldo.py` is a command bench with its own deck, `benches/ldo.sp`. It
runs as follows:

1. The settled trim search of `benches/trim.py`, the one that the loop, spur
   and noise benches use. `injbuf`, `div3` and `tspc_div4`, injected at
   2.4 GHz, run from a slow vreg ramp, which gives the window of vreg in which
   they divide by three and the current they draw at its middle. The
   regulator's operating point at every code from 0 to 63, loaded by that
   current, gives the trim law, and the trimmed code is the one whose settled
   vreg lies nearest the window's middle. The plateau is the longest run of
   codes whose settled vreg lies in the window. The lowest running code is the
   first code whose settled vreg reaches the lowest ramp level from which d3
   gives at least half the rising edges of 800 MHz in every 10 ns window up to
   the lock window.
2. The deck puts bias and regulator on one supply behind 1 Ω and loads the
   regulator with the same three blocks. A second regulator on the same bias
   and supply, with only its ladder as load, gives the stopped loop gain. The
   loop gain is read as T = x / (1 − x), with x the feedback node's response to
   an AC signal on its `vref` pin.
3. Two 1.15 µs transients at the trimmed code follow, the first with a quiet
   supply and the second with 20 mV at 1 MHz on it. `ripple_mv` is the 1 MHz
   amplitude of the difference of their vreg, from a least-squares fit of
   offset, slope, sine and cosine over the last 1 µs. The bench fails unless
   the supply carries its 20 mV (within 5%) in the second run and under
   0.2 mV in the first. The copy steps up one code at 0.6 µs for the settling
   time. The main regulator's average current in the second run, less the
   copy's own current, is the divider's load.
4. `ripple_run_divides` is 1 when d3 and the ring node both run at 800 MHz on
   every cycle of the second run from 0.15 µs to its end: an edge within one
   and a half periods of either end, the mean period within 0.1% and every
   period within 3%. A divider that stops, slips a cycle or runs at another
   rate reads 0, and the other figures are still printed.
5. The copy then takes the divider's load as a resistor and gives the running
   loop gain, `ripple_ac_mv` from an AC analysis of its output for 20 mV at
   1 MHz on the supply, and at 1.69 V the highest code whose DC loop gain is
   still 30 dB.

The ring starts from the operating point in both transients, and vreg still
settles through the fit window, by about 2.5 mV at ss. Fitted alone, the
rippled run reads that drift as part of the ripple: 0.89 mV at ss,
where the quiet run alone reads 0.52 mV and their difference
0.374 mV. The previous deck fitted the rippled run alone, so its
`ripple_mv` of 0.32, 0.66 and 0.19 mV at tt, ss and ff in the CI run of
c3e0c9e carried the drift. `ripple_ac_mv` agrees with `ripple_mv` within
3% at every corner and crossing below, while the single-run fit
is up to 9 times higher. The row is judged on `ripple_mv`. Under
about a thirtieth of the 1 mV limit the figure looks to `signoff` like a
value printed in volts, as it does at ff, so the bench lists it in
`as_printed`.

### Run time

The previous deck found its trimmed code with a 685 ns staircase of every
fourth code at 16 ps, which took about as long as its ripple run, and took
377 and 385 CPU seconds at ss and ff in `signoff sim signoff/pecsamp.toml
ldo`. The settled search costs 29 to 32 CPU seconds a corner,
and the quiet run adds one transient. The CPU times below are `cpu_s`, the
simulators' own user and system time, of one run a corner on a machine
shared with other runs.

| CPU time | tt | ss | ff |
|---|---|---|---|
| Settled trim search | 29 s | 31 s | 32 s |
| Deck (operating points, AC, both transients) | 130 s | 123 s | 133 s |
| Bench, `cpu_s` | 159 s | 154 s | 165 s |

## Results

All figures are from the schematic, at the corners of `signoff/pecsamp.toml`.
The bias figures are from `signoff sim signoff/pecsamp.toml bias --corner
CORNER` and the regulator figures from `signoff sim signoff/pecsamp.toml ldo
--corner CORNER`, one corner a run, with the present cells.

| Bias figure | tt | ss | ff |
|---|---|---|---|
| `vbn` | 0.868 V | 0.891 V | 0.853 V |
| `vref` | 0.603 V | 0.645 V | 0.571 V |
| `vref` line sensitivity | 31.0 mV/V | 33.7 mV/V | 30.2 mV/V |
| `vref` at −40 / 125 °C | 0.588 / 0.625 V | 0.614 / 0.645 V | 0.571 / 0.616 V |
| `vref` temperature slope | +365 ppm/K | +293 ppm/K | +463 ppm/K |
| `vref` for 1 V of supply at 1 MHz | −56.2 dB | −57.1 dB | −54.3 dB |
| Smallest Vds − Vdsat at 1.71 V, −40 to 125 °C | 0.29 V | 0.31 V | 0.21 V |
| Supply current | 86.6 µA | 92.4 µA | 85.4 µA |
| `vbn` to 90% after `en` | 0.20 µs | 0.43 µs | 0.08 µs |
| `vref` to 90% / within 0.5% after `en` | 17.2 / 26.8 µs | 18.6 / 30.5 µs | 14.2 / 21.6 µs |
| `vbn` to 90% with a 10 µs supply ramp | 6.6 µs | 6.8 µs | 6.4 µs |
| `cpu_s` | 1.5 s | 1.6 s | 1.6 s |

`vref` differs by 1.13 between ss and ff, where the middles of the
ring's windows in the ldo bench differ by 1.20, and the trim takes the
rest. Most of the remainder comes from the resistors, because the replica's
current goes as 1/R. `vref` takes 14 to
19 µs to reach 90% after `en`, because the PTAT loop starts from 0.07 µA and
the copies' gate filter and the 15 pF reference filter follow it. It comes
within 0.5% of its final level 22 to 31 µs after `en`, inside the sequencer's
40 µs `power_wait`.

| Regulator figure | tt | ss | ff |
|---|---|---|---|
| Ring's window of vreg on the ramp | 1.113 to 1.238 V | 1.225 to 1.375 V | 1.050 to 1.125 V |
| Codes whose settled vreg lies in the window | 27 to 43 | 32 to 49 | 27 to 36 |
| Trimmed code, its settled vreg | 35, 1.175 V | 40, 1.299 V | 31, 1.086 V |
| Lowest vreg from which d3 toggles, lowest code, trimmed code's distance | 0.875 V, 0, 35 codes | 0.900 V, 0, 40 codes | 0.812 V, 0, 31 codes |
| Divider load in the ripple run | 229 µA | 262 µA | 215 µA |
| Own current (amplifier, ladder, trim inverters) | 42.3 µA | 40.4 µA | 45.7 µA |
| DC loop gain, stopped / running | 66.2 / 61.3 dB | 58.5 / 55.9 dB | 69.5 / 63.9 dB |
| Phase margin, stopped / running | 52.0 / 50.6° | 51.9 / 54.6° | 52.4 / 47.3° |
| Crossover, stopped / running | 2.1 / 6.8 MHz | 1.4 / 4.7 MHz | 3.2 / 9.3 MHz |
| `ripple_mv`, 1 MHz on vreg for 20 mV on the supply | 0.082 mV | 0.374 mV | 0.025 mV |
| `ripple_raw_mv` / `ripple_quiet_mv`, each run's vreg alone | 0.42 / 0.33 mV | 0.89 / 0.52 mV | 0.23 / 0.21 mV |
| `ripple_ac_mv`, AC analysis of the loaded copy | 0.083 mV | 0.374 mV | 0.025 mV |
| `ripple_run_divides` | 1 | 1 | 1 |
| One-code step on the unloaded copy, settled within 1 mV | 7.6 mV, 0.34 µs | 8.2 mV, 0.17 µs | 4.8 mV, 0.30 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.319 V | 63, 0.219 V | 63, 0.397 V |
| Law at code 0 / 63 | 0.919 / 1.379 V | 0.989 / 1.472 V | 0.868 / 1.307 V |
| `cpu_s` | 159 s | 154 s | 165 s |

The one-code step at ff is the carry from code 31 to 32, which the settled
law also gives as 4.7 mV. The trim law under the ring's current, from the
settled search:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.919 V | 0.989 V | 0.868 V |
| 8 | 0.978 V | 1.050 V | 0.924 V |
| 16 | 1.036 V | 1.113 V | 0.979 V |
| 24 | 1.095 V | 1.174 V | 1.036 V |
| 32 | 1.153 V | 1.239 V | 1.090 V |
| 40 | 1.212 V | 1.299 V | 1.146 V |
| 48 | 1.270 V | 1.362 V | 1.201 V |
| 56 | 1.328 V | 1.423 V | 1.257 V |
| 63 | 1.379 V | 1.472 V | 1.307 V |
| mean step | 7.30 mV | 7.67 mV | 6.97 mV |

### Crossings

The bias bench at the four crossings, from the schematic, from `signoff sim
benches/crossings.toml bias --corner CORNER --samples 0 -j 1`:

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| `vbn` | 0.850 V | 0.926 V | 1.013 V | 0.806 V |
| `vref` | 0.614 V | 0.610 V | 0.712 V | 0.529 V |
| `vref` line sensitivity | 31.9 mV/V | 32.1 mV/V | 46.6 mV/V | 27.4 mV/V |
| `vref` at −40 / 125 °C | 0.614 / 0.645 V | 0.565 / 0.610 V | 0.657 / 0.712 V | 0.529 / 0.552 V |
| `vref` temperature slope | +293 ppm/K | +463 ppm/K | +483 ppm/K | +259 ppm/K |
| `vref` for 1 V of supply at 1 MHz | −56.6 dB | −54.3 dB | −48.0 dB | −59.4 dB |
| Smallest Vds − Vdsat at 1.71 V, −40 to 125 °C | 0.31 V | 0.21 V | 0.16 V | 0.19 V |
| Supply current | 60.8 µA | 129.3 µA | 147.9 µA | 58.0 µA |
| `vbn` to 90% after `en` | 0.15 µs | 0.35 µs | 0.43 µs | 0.09 µs |
| `vref` to 90% / within 0.5% after `en` | 24.3 / 34.3 µs | 10.3 / 18.7 µs | 12.1 / 19.9 µs | 21.5 / 32.6 µs |
| `vbn` to 90% with a 10 µs supply ramp | 7.1 µs | 6.3 µs | 6.8 µs | 6.5 µs |
| `cpu_s` | 1.6 s | 1.6 s | 1.6 s | 1.6 s |

At `ss_passives_low` the replica sits highest, about 1.33 V at 125 °C, and
leaves the copies 0.16 V of margin at 1.71 V. With the previous mirror units
(W = 4 µm, L = 2 µm) the margin was 0.10 V and `vref` moved by 72.8 mV/V,
which missed `bias_line` (`doc/notes/bias-line-crossing.md`). The added
crossing `ss_passives_low_1v89` gives the same margin and line sensitivity,
because both are taken at 1.71 to 1.89 V.

The ldo bench at the five crossings, from the schematic, from the `make
crossings` run on the cells of commit 428a50b (`signoff sim
benches/crossings.toml bias ldo dco divider release --corner CORNER
--samples 0`, the benches of a crossing side by side):

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` | `ss_passives_low_1v89` |
|---|---|---|---|---|---|
| Ring's window of vreg on the ramp | 1.262 to 1.337 V | 1.038 to 1.150 V | 1.225 to 1.375 V | 1.062 to 1.125 V | 1.225 to 1.387 V |
| Codes whose settled vreg lies in the window | 44 to 53 | 15 to 29 | 16 to 31 | 41 to 50 | 15 to 32 |
| Trimmed code, its settled vreg | 49, 1.302 V | 22, 1.096 V | 24, 1.305 V | 45, 1.094 V | 23, 1.302 V |
| Lowest vreg from which d3 toggles, lowest code, trimmed code's distance | 1.012 V, 11, 38 codes | 0.725 V, 0, 22 codes | 0.875 V, 0, 24 codes | 0.838 V, 6, 39 codes | 0.875 V, 0, 23 codes |
| Divider load in the ripple run | 223 µA | 249 µA | 250 µA | 236 µA | 249 µA |
| Own current (amplifier, ladder, trim inverters) | 34.9 µA | 54.2 µA | 62.5 µA | 30.9 µA | 63.8 µA |
| DC loop gain, stopped / running | 67.3 / 62.1 dB | 39.4 / 54.2 dB | 78.1 / 57.4 dB | 66.7 / 62.5 dB | 76.2 / 60.8 dB |
| Phase margin, stopped / running | 54.8 / 46.7° | 74.2 / 55.0° | 51.4 / 53.8° | 53.8 / 48.8° | 52.2 / 51.2° |
| Crossover, stopped / running | 2.1 / 7.2 MHz | 1.7 / 6.1 MHz | 2.4 / 6.4 MHz | 1.8 / 6.8 MHz | 2.5 / 7.1 MHz |
| `ripple_mv`, 1 MHz on vreg for 20 mV on the supply | 0.141 mV | 0.094 mV | 0.178 mV | 0.095 mV | 0.056 mV |
| `ripple_raw_mv` / `ripple_quiet_mv`, each run's vreg alone | 0.37 / 0.23 mV | 0.32 / 0.23 mV | 0.49 / 0.32 mV | 0.39 / 0.30 mV | 0.29 / 0.24 mV |
| `ripple_ac_mv`, AC analysis of the loaded copy | 0.144 mV | 0.096 mV | 0.179 mV | 0.097 mV | 0.056 mV |
| `ripple_run_divides` | 1 | 1 | 1 | 1 | 1 |
| One-code step on the unloaded copy, settled within 1 mV | 8.0 mV, 0.31 µs | 6.5 mV, 0.14 µs | 6.9 mV, 0.30 µs | 7.1 mV, 0.30 µs | 11.8 mV, 0.34 µs |
| Highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.285 V | 63, 0.298 V | 55, 0.129 V | 63, 0.493 V | 55, 0.129 V |
| Law at code 0 / 63 | 0.937 / 1.406 V | 0.941 / 1.393 V | 1.102 / 1.624 V | 0.803 / 1.210 V | 1.107 / 1.646 V |
| `cpu_s` | 193 s | 178 s | 180 s | 176 s | 177 s |

At `ss_passives_low` and `ss_passives_low_1v89` codes 56 to 63 keep less
than 30 dB of loop gain at 1.69 V, against trimmed codes of 24 and 23.

## Not covered

- The trim search runs the ring on a stiff vreg ramp, and the plateau in codes
  follows from the settled law. The ring runs on the regulator only at the
  trimmed code, in the ripple runs.
- The ripple is measured at the trimmed code only. Its rise with the code
  (less dropout at a higher vreg) is not measured yet.
- The loop gain with the divider running is an AC analysis with the divider's
  average current as a resistor, not a periodic analysis of the running ring.
- The bias and ldo benches were not run with mismatch. The divider bench's
  mismatch samples at tt draw mismatch in both blocks as well
  (`doc/divider.md`).
