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
--samples 0`. The ldo runs and the dco runs at `ss_cold` and
`ff_passives_high` were made on commit 155e55a. The bias and divider runs and
the dco runs at `ff_hot_low` and `ss_passives_low` were made earlier, on the
commit that added this page (9918d77). The circuits that these benches load
are the same in both commits, but the dco bench was given shorter windows in
between.

Every run finished except the dco bench at `ss_cold`, which stopped on the
output buffer (see Misses).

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
| dco `fmin`, `fmax` | bench stopped | 2.297, 2.725 GHz | 2.295, 2.707 GHz | 2.056, 2.530 GHz |
| dco overlap, fine step, fine span | bench stopped | 43.7%, 233.9 kHz, 1.78 | 37.2%, 204.0 kHz, 1.59 | 38.6%, 255.9 kHz, 1.62 |
| dco `oxide_max_v` | bench stopped | 1.768 V | **2.003 V** | 1.726 V |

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

At `ff_passives_high` the dco meets every row. The smallest overlap is between
bands 0 and 1, the smallest fine span is at band 2, the largest oxide voltage
is on a coarse switch (`xcoarse.xu1.xsw`), and the output buffer's duty cycle
stays within 49.7 to 51.4% over every setting.

### Run time

User and system CPU time of each run made on 155e55a, one core a run:

| Bench | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` |
|---|---|---|---|---|
| ldo | 262 s | 275 s | 188 s | 203 s |
| dco | 269 s (stopped) | | | 379 s |

## Misses

- At `ss_cold` the dco bench stops on the output buffer with "a fall edge at
  2.1782e-09 s does not reach both levels". At band 24, fine 0 (2.368 GHz),
  `clk_out` falls only to 0.197 V, above the 10% level of 0.171 V that the
  edge measure needs. 13 of the 64 band settings, all at band 24 or above,
  fail the same edge check, and the 51 that pass run at a duty cycle of 43.8
  to 62.2%. The CML outputs still swing from 0.78 to 1.70 V, so the swing is
  lost in the inverter stages after them. No dco row is measured at this
  crossing. Read by hand from the band records that the run left, with the
  bench's own functions, the tank covers 2.057 to 2.511 GHz with 31.5% overlap
  and a fine span of 1.45 band steps, and no device sees more than 1.579 V of
  oxide. The fine-code sweep, which gives the fine step, never ran. It is not
  mended yet (`crossing-outbuf-cold` in `signoff/pending`). A larger converter
  stage met every row here but moved the duty cycle at ff out of its budget,
  and was not taken (`doc/notes/outbuf-cold-swing.md`).
- At `ss_passives_low` the cross-coupled pair's gate oxide reaches 2.003 V
  (`xcore.xm2`), and the output buffer's input pair 1.99 V, against 1.95 V.
  Low passives raise the tank's swing at ss, where the pair runs hot with the
  most tail current. This figure is from the dco bench of 9918d77 and was not
  run again. It is not mended yet (`crossing-oxide` in `signoff/pending`).
- The ring's false lock at two thirds of its input reaches 13 codes of the
  trim range at `ff_passives_high` (19 at ff), which `div3-island` lists.
