# Crossings

The sign-off corners pair slow transistors with high passives at 125 °C and
fast transistors with low passives at −40 °C. The crossings that the ranges
also allow are run outside CI from `benches/crossings.toml`, which adds five
corners to the sign-off configuration. `make crossings` runs the bias, ldo,
dco and divider benches at each of them.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | −40 °C | high |
| `ff_hot_low` | ff | 1.71 V | 125 °C | low |
| `ss_passives_low` | ss | 1.71 V | 125 °C | low |
| `ff_passives_high` | ff | 1.89 V | −40 °C | high |
| `ss_passives_low_1v89` | ss | 1.89 V | 125 °C | low |

`ss_passives_low_1v89` is `ss_passives_low` at the top of the supply range.
The bias core's current rises as the resistors fall, and the tank swings with
the supply, so the DCO's oxide is closest to its limit there.

## Results

Every figure of the first four crossings below is from the schematic, from
one `make crossings` run on the cells of commit 732c4b2, which runs `signoff
sim benches/crossings.toml bias ldo dco divider --corner CORNER --samples 0`
at each crossing in turn. Every run finished and every row that these
benches carry was met at every crossing. Several blocks have changed since, and
only some benches were run again at the crossings:

- The DCO has the itemised wire estimate and a 16 µm coarse switch
  (`doc/dco.md`). Its bench ran again only at `ss_passives_low_1v89`, so the
  dco figures of the first four crossings are of the earlier tank.
- The bias mirrors are longer (`doc/notes/bias-line-crossing.md`), and the
  ldo bench now runs the settled trim search. Both benches ran again at all
  five crossings (`signoff sim benches/crossings.toml bias ldo --corner
  CORNER --samples 0`, schematic): every bias row is met, `vref`'s line
  sensitivity at `ss_passives_low` is 46.6 mV/V with 0.16 V of saturation
  margin, and `ldo_ripple` reads 0.136, 0.093, 0.178 and 0.094 mV at
  `ss_cold`, `ff_hot_low`, `ss_passives_low` and `ff_passives_high`. The bias
  and ldo rows of the table below are the older run's, and `doc/supply.md`
  holds the new ones.
- The ring's load gates are divided down, its level shifter has thick-oxide
  pull-ups, and `tspc_div4` is built from static flops (`doc/divider.md`).
  The divider bench was not run again at any crossing.

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| bias `vref` | 0.613 V | 0.608 V | 0.703 V | 0.529 V |
| bias line sensitivity of `vref` | 36.7 mV/V | 41.4 mV/V | 72.8 mV/V | 31.1 mV/V |
| bias `vref` for 1 V of supply at 1 MHz | −55.1 dB | −50.3 dB | −42.8 dB | −58.1 dB |
| bias smallest Vds − Vdsat | 0.250 V | 0.211 V | 0.101 V | 0.194 V |
| bias `vref` within 0.5% after `en` | 31.6 µs | 15.9 µs | 17.1 µs | 30.0 µs |
| divider trim code (plateau) | 38 (25 to 51) | 18 (6 to 30) | 22 (9 to 36) | 31 (21 to 42) |
| divider `vreg` at the trim code | 1.225 V | 1.076 V | 1.286 V | 1.008 V |
| `div_low`, `div_high` | ≤ 2.166, ≥ 2.646 GHz | ≤ 2.166, ≥ 2.646 GHz | ≤ 2.166, ≥ 2.646 GHz | ≤ 2.166, ≥ 2.646 GHz |
| `div_drift_stretch` | 1 | 1 | 1 | 1 |
| codes where the ring runs at two thirds | 0 | 0 | 0 | 0 |
| ldo trim code (codes that divide by three) | 42 (36 to 48) | 20 (12 to 28) | 26 (16 to 36) | 38 (36 to 40) |
| `ldo_ripple`, 1 MHz on vreg for 20 mV on the supply | 0.223 mV | 0.146 mV | 0.224 mV | 0.257 mV |
| d3 at 800 MHz through the ripple run | yes | yes | yes | yes |
| ldo divider load in the ripple run | 184 µA | 200 µA | 216 µA | 171 µA |
| ldo DC loop gain, stopped / running | 67.6 / 63.2 dB | 39.5 / 54.0 dB | 86.5 / 58.9 dB | 66.8 / 63.5 dB |
| ldo phase margin, stopped / running | 55.0 / 46.5° | 74.3 / 55.3° | 51.2 / 53.6° | 54.4 / 50.0° |
| ldo crossover, stopped / running | 2.2 / 7.1 MHz | 1.8 / 5.8 MHz | 2.3 / 6.2 MHz | 1.9 / 6.5 MHz |
| ldo one-code step on the unloaded copy, settled within 1 mV | 8.1 mV, 0.30 µs | 6.6 mV, 0.14 µs | 7.1 mV, 0.30 µs | 7.7 mV, 0.32 µs |
| ldo highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.288 V | 63, 0.299 V | 58, 0.119 V | 63, 0.479 V |
| dco `fmin`, `fmax` | 2.060, 2.496 GHz | 2.298, 2.731 GHz | 2.296, 2.723 GHz | 2.064, 2.515 GHz |
| dco overlap, fine step, fine span | 33.9%, 216.0 kHz, 1.51 | 42.6%, 241.4 kHz, 1.74 | 41.1%, 250.5 kHz, 1.69 | 39.2%, 248.9 kHz, 1.64 |
| dco `oxide_max_v`, device | 1.597 V, coarse switch | 1.597 V, coarse switch | 1.781 V, pair `xm2` | 1.747 V, coarse switch |
| dco swing at 2.4 GHz, current | 1.017 V, 3.98 mA | 1.286 V, 6.40 mA | 1.485 V, 7.54 mA | 1.026 V, 4.13 mA |
| dco `startup_margin` | 2.31 | 2.49 | 3.05 | 2.63 |
| output buffer duty cycle over every setting | 51.9 to 52.7% | 51.1 to 51.9% | 50.3 to 51.4% | 48.6 to 48.9% |

A "≤" or "≥" figure is a bound, because the divider still locked at the
bench's last outward step.

The reference follows the ring's load device, so the trim codes at the
crossings stay within 18 to 38 in the divider bench, and no code of the
range runs the ring at two thirds of its input. `ss_passives_low` is the
reference's weak point: its mirror copy keeps only 0.10 V of saturation
margin there, and `vref` rejects supply ripple by 42.8 dB at 1 MHz against
50 dB or more elsewhere. The regulator still holds `ldo_ripple` at 0.224 mV
there.

At `ss_passives_low` the low passives raise the bias core's current as 1/R²,
and the DCO's swing with it. The degenerated tail keeps the pair at 1.781 V
there (`doc/notes/dco-oxide-crossing.md`). At `ss_cold` the output buffer
switches at every band with 1.017 V of swing at 2.4 GHz
(`doc/notes/outbuf-cold-swing.md`).

### `ss_passives_low_1v89`

Only the dco bench was run at this crossing (`signoff sim
benches/crossings.toml dco --corner ss_passives_low_1v89 --samples 0`,
schematic), on the DCO with the itemised wire estimate. The bias, ldo and
divider benches were not run here. Every row of the dco bench is met.

| Figure | `ss_passives_low_1v89` |
|---|---|
| dco `fmin`, `fmax` | 2.2930, 2.7631 GHz |
| dco overlap, fine step, fine span | 35.8%, 278.6 kHz, 1.547 |
| dco band-search residual plus Kp | 52.8 fine steps |
| dco `oxide_max_v`, device | 1.913 V, pair `xm1` |
| dco oxide of the fine varactors, the coarse switches | 1.912 V, 1.794 V |
| dco swing at 2.4 GHz, current | 1.549 V, 8.17 mA |
| dco largest swing, any band | 1.859 V |
| dco `startup_margin` | 3.03 |
| output buffer duty cycle over every setting | 50.3 to 51.4% |
| output buffer pair oxide | 1.710 V |
| injection buffer oxide | 1.416 V |

The oxide is set by the swing at band 31, where the tank is least loaded.
The pair's gate-drain voltage is the differential swing itself, and the fine
varactors see nearly the same. The bench's 2 ns settle reads the swing a
little short of its final level. A hand run of the bench's deck at band 31,
fine 0 with a 10 ns settle on the same cells read 1.923 V on the pair, so
the settled figure also stays below 1.95 V. With the bench's 2 ns settle the
same hand run read 1.913 V, and 1.879 V on a fine varactor with the DCO cells
of commit c3e0c9e, before the wire estimate. The new figure is higher because
the top band runs higher with the smaller coarse switch, and a higher band
has a larger tank resistance.

### Run time

User and system CPU time of each run in the `make crossings` run above (the
benches of one crossing side by side, the dco as two decks):

| Bench | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| divider | 224 s | 203 s | 242 s | 223 s |
| dco | 460 s | 407 s | 429 s | 544 s |

The dco run at `ss_passives_low_1v89` took 118 s of CPU (`cpu_s`, its four
decks two at a time) in 63 s of wall time, with the machine shared at a load
average of about 8.
