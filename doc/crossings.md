# Crossings

The sign-off corners pair slow transistors with high passives at 125 °C and
fast transistors with low passives at −40 °C. The crossings that the ranges
also allow are run outside CI from `benches/crossings.toml`, which adds four
corners to the sign-off configuration. `make crossings` runs the bias, ldo,
dco and divider benches at each of them.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | −40 °C | high |
| `ff_hot_low` | ff | 1.71 V | 125 °C | low |
| `ss_passives_low` | ss | 1.71 V | 125 °C | low |
| `ff_passives_high` | ff | 1.89 V | −40 °C | high |

## Results

Every figure below is from the schematic, run one bench and one corner at a
time with `signoff sim benches/crossings.toml BENCH --corner CORNER
--samples 0`. The ldo runs were made on commit 155e55a. The bias and
divider runs were made earlier, on the commit that added this page (9918d77).
The circuits that these benches load are the same in both commits. The dco
runs were made later on the working tree after fcc5f5c, with the DCO's
degenerated tail (`doc/notes/dco-oxide-crossing.md`) and the output buffer
with its capacitive input divider and cross-coupled drivers. The buffer's
self-bias resistors were 10 kΩ in the dco runs at `ss_cold`, `ff_hot_low` and
`ff_passives_high`, and 20 kΩ in the run at `ss_passives_low`.

Every run finished.

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| bias `vref` | 0.590 V | 0.637 V | 0.691 V | 0.564 V |
| bias line sensitivity | 26.2 mV/V | 32.6 mV/V | 40.2 mV/V | 23.7 mV/V |
| bias smallest Vds − Vdsat | 0.375 V | 0.211 V | 0.381 V | 0.194 V |
| divider trim code (plateau) | 36 (33 to 40) | 15 (9 to 22) | 24 (17 to 32) | 21 (17 to 26) |
| `div_low`, lowest locked input | 2.166 GHz | 2.085 GHz | 2.071 GHz | 2.071 GHz |
| `div_high`, highest locked input | ≥ 2.778 GHz | ≥ 2.778 GHz | ≥ 2.778 GHz | 2.745 GHz |
| `div_drift_stretch` | 1 | 1 | 1 | 1 |
| codes where the ring runs at two thirds | 1 | 0 | 0 | 13 |
| ldo trim code (codes that divide by three) | 38 (36 to 40) | 16 (12 to 20) | 26 (20 to 32) | 22 (20 to 24) |
| `ldo_ripple`, 1 MHz on vreg for 20 mV on the supply | 0.440 mV | 0.229 mV | 0.289 mV | 0.327 mV |
| d3 at 800 MHz through the ripple run | yes | yes | yes | yes |
| ldo divider load in the ripple run | 186 µA | 197 µA | 218 µA | 160 µA |
| ldo DC loop gain, stopped / running | 62.1 / 61.4 dB | 19.3 / 36.4 dB | 45.4 / 57.1 dB | 62.1 / 62.2 dB |
| ldo phase margin, stopped / running | 58.1 / 50.6° | 108.3 / 61.3° | 62.6 / 56.5° | 59.5 / 50.0° |
| ldo crossover, stopped / running | 2.1 / 8.6 MHz | 0.67 / 7.7 MHz | 2.5 / 8.1 MHz | 2.3 / 9.1 MHz |
| ldo one-code step on the unloaded copy, settled within 1 mV | 13.5 mV, 0.32 µs | 11.0 mV, 0.41 µs | 12.7 mV, 0.21 µs | 13.2 mV, 0.30 µs |
| ldo highest code with 30 dB of loop gain at 1.69 V, its dropout | 63, 0.130 V | 47, 0.211 V | 45, 0.112 V | 63, 0.199 V |
| dco `fmin`, `fmax` | 2.056, 2.496 GHz | 2.300, 2.735 GHz | 2.297, 2.723 GHz | 2.058, 2.514 GHz |
| dco overlap, fine step, fine span | 33.7%, 212.7 kHz, 1.50 | 47.5%, 258.1 kHz, 1.90 | 46.4%, 252.6 kHz, 1.86 | 39.7%, 245.9 kHz, 1.66 |
| dco `oxide_max_v` | 1.592 V | 1.596 V | 1.785 V | 1.743 V |
| dco swing at 2.4 GHz, current | 1.041 V, 4.26 mA | 1.295 V, 6.50 mA | 1.500 V, 7.64 mA | 1.028 V, 4.34 mA |
| dco `startup_margin` | 2.32 | 2.50 | 3.05 | 2.65 |

A "≥" figure is a bound, because the divider still locked at the bench's last
outward step.

The regulator meets `ldo_ripple` at every crossing, with 0.44 mV at most
(`ss_cold`), and the ring keeps dividing by three through every ripple run.
The ldo bench's trimmed code lies within two codes of the divider bench's at
every crossing.

At `ff_hot_low` the regulator with only its ladder as load had 19.3 dB of
loop gain at 100 Hz, against at least 42.7 dB at every other corner and
crossing, and its one-code step read 11.0 mV instead of about 12.5 mV. With
the divider's running current as load the gain was back at 36.4 dB. The
regulator's review asks for 30 dB with the divider stopped as well as
running. The pass device is now 1 µm long in place of 0.5 µm, which gives
38.4 and 53.2 dB there (`doc/notes/ldo-idle-leakage.md`). The ldo figures in
the table above are those of the 0.5 µm device. `doc/supply.md` gives the
ldo bench's figures at all four crossings with the 1 µm device, every one of
them met.

At `ss_cold` the ldo sweep found code 28 dividing by three on its own, code 32
not, and the run of codes 36 to 40. Code 32's vreg read only 17 mV above code
28's, because vreg lags the MSB step. The trimmed code comes from the longer
run. At code 52, above the plateau, the sweep's `d17` measure found no 17th
edge of d3 before the end of the transient, which the bench counts as not
locked.

The dco meets every row at every crossing. At `ss_passives_low` the
cross-coupled pair sets the largest oxide voltage (`xcore.xm1`). The tail
mirror alone gave 1.987 V there on the same cells, because the bias core's
current rises as 1/R² with low passives and the swing follows it. At
`ff_hot_low` a fine varactor sets it (`xfine.xu0.xn`), and at `ss_cold` and
`ff_passives_high` a coarse switch (`xcoarse.xu1.xsw`). The output buffer's
duty cycle over every setting stays within 51.0 to 51.8% at `ff_hot_low`,
50.0 to 51.3% at `ss_passives_low` and 48.4 to 48.6% at `ff_passives_high`,
and reaches 53.5 to 54.4% at `ss_cold`. The bench used to stop at `ss_cold`
on the output buffer's edge check (`doc/notes/outbuf-cold-swing.md`), and
with the present buffer it finishes.

### Run time

User and system CPU time of each run, one core a run for the ldo and two
decks side by side for the dco:

| Bench | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| ldo, on 155e55a | 262 s | 275 s | 188 s | 203 s |
| dco, on the working tree | 361 s | 273 s | 361 s | 385 s |

## Misses

- The ring's false lock at two thirds of its input reaches 13 codes of the
  trim range at `ff_passives_high` (19 at ff), which `div3-island` lists.
