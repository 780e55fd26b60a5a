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

Every figure below is from the schematic, run with `signoff sim
benches/crossings.toml BENCH --corner ... --samples 0` on the commit that
added this page. The bias and divider benches ran at all four crossings. The
dco bench finished at two of them. The ldo bench and the dco bench at
`ss_cold` and `ff_passives_high` were stopped before they finished, so they
stand open in `signoff/pending` (`crossings`).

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
| dco `fmin`, `fmax` | not finished | 2.297, 2.725 GHz | 2.295, 2.707 GHz | not finished |
| dco overlap, fine step, fine span | not finished | 43.7%, 233.9 kHz, 1.78 | 37.2%, 204.0 kHz, 1.59 | not finished |
| dco `oxide_max_v` | not finished | 1.768 V | **2.003 V** | not finished |

A "≥" figure is a bound, because the divider still locked at the bench's last
outward step.

## Misses

- At `ss_passives_low` the cross-coupled pair's gate oxide reaches 2.003 V
  (`xcore.xm2`), and the output buffer's input pair 1.99 V, against 1.95 V.
  Low passives raise the tank's swing at ss, where the pair runs hot with the
  most tail current. It is not mended yet (`crossing-oxide` in
  `signoff/pending`).
- The ring's false lock at two thirds of its input reaches 13 codes of the
  trim range at `ff_passives_high` (19 at ff), which `div3-island` lists.
