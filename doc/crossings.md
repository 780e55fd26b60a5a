# Crossings

The sign-off corners pair slow transistors with high passives at 125 °C and
fast transistors with low passives at −40 °C. The crossings that the ranges
also allow are run outside CI from `benches/crossings.toml`, which adds five
corners to the sign-off configuration. `make crossings` runs the bias, ldo,
dco, divider and release benches at each of them.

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

Every figure below is from the schematic, from one `make crossings` run on
the cells of commit 428a50b, which runs `signoff sim benches/crossings.toml
bias ldo dco divider release --corner CORNER --samples 0` at each crossing
in turn. Every run finished. Every row that these benches carry was met at
every crossing, except `div_oxide` and the stretch row `div_drift_stretch`
at `ss_passives_low` and `ss_passives_low_1v89` (`signoff/pending`).

| Figure | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` | `ss_passives_low_1v89` |
|---|---|---|---|---|---|
| bias `vref` | 0.614 V | 0.610 V | 0.712 V | 0.529 V | 0.720 V |
| bias line sensitivity of `vref` | 31.9 mV/V | 32.1 mV/V | 46.6 mV/V | 27.4 mV/V | 46.6 mV/V |
| bias `vref` for 1 V of supply at 1 MHz | −56.6 dB | −54.3 dB | −48.0 dB | −59.4 dB | −51.8 dB |
| bias smallest Vds − Vdsat | 0.312 V | 0.211 V | 0.163 V | 0.194 V | 0.163 V |
| bias `vref` within 0.5% after `en` | 34.3 µs | 18.7 µs | 19.9 µs | 32.6 µs | 19.8 µs |
| divider trim code (plateau) | 49 (44 to 53) | 22 (15 to 29) | 24 (16 to 31) | 45 (41 to 50) | 23 (15 to 32) |
| divider `vreg` at the trim code, at code 63 | 1.302, 1.406 V | 1.096, 1.393 V | 1.305, 1.624 V | 1.094, 1.210 V | 1.302, 1.646 V |
| `div_low`, `div_high` | 2.280, ≥ 2.646 GHz | 2.223, ≥ 2.646 GHz | 2.223, ≥ 2.646 GHz | 2.223, ≥ 2.646 GHz | 2.223, ≥ 2.646 GHz |
| `div_drift_stretch` | 1 | 1 | 0 | 1 | 0 |
| codes where the ring runs at two thirds | 0 | 0 | 0 | 0 | 0 |
| divider oxide at code 63, vreg domain | 1.749 V, `xlp3` | 1.805 V, `xlp2` | 2.071 V, `xlp3` | 1.579 V, `xlp1` | 2.110 V, `xlp2` |
| divider oxide at code 63, vdd domain | 1.766 V, `xs1kp` | 1.753 V, `xs1fn` | 1.765 V, `xs2kp` | 1.932 V, `xo0n` | 1.936 V, `xcbn` |
| `fb_release`, `fb_release_ss` (fb at 100 MHz, of 6 points) | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| `d3` high share before release | 46.1 to 47.8% | 51.5 to 53.3% | 50.1 to 51.7% | 49.7 to 51.3% | 49.9 to 51.7% |
| ldo trim code (codes that divide by three) | 49 (44 to 53) | 22 (15 to 29) | 24 (16 to 31) | 45 (41 to 50) | 23 (15 to 32) |
| `ldo_ripple`, 1 MHz on vreg for 20 mV on the supply | 0.141 mV | 0.094 mV | 0.178 mV | 0.095 mV | 0.056 mV |
| d3 at 800 MHz through the ripple run | yes | yes | yes | yes | yes |
| dco `fmin`, `fmax` | 2.049, 2.502 GHz | 2.300, 2.770 GHz | 2.297, 2.765 GHz | 2.053, 2.518 GHz | 2.293, 2.763 GHz |
| dco overlap, fine step, fine span | 28.4%, 219.4 kHz, 1.39 | 38.0%, 263.3 kHz, 1.61 | 37.6%, 278.7 kHz, 1.59 | 34.5%, 254.1 kHz, 1.52 | 35.8%, 278.6 kHz, 1.55 |
| dco `oxide_max_v`, device | 1.609 V, coarse switch | 1.602 V, `xfine.xu0.xn` | 1.816 V, pair `xm1` | 1.756 V, coarse switch | 1.913 V, pair `xm1` |
| dco swing at 2.4 GHz, current | 1.009 V, 4.02 mA | 1.267 V, 6.40 mA | 1.444 V, 7.54 mA | 1.027 V, 4.14 mA | 1.549 V, 8.17 mA |
| dco `startup_margin` | 2.25 | 2.44 | 2.94 | 2.57 | 3.03 |
| output buffer duty cycle over every setting | 52.1 to 52.9% | 51.0 to 52.0% | 50.3 to 51.5% | 48.5 to 48.7% | 50.3 to 51.4% |

A "≤" or "≥" figure is a bound, because the divider still locked at the
bench's last outward step. At `ss_cold` the low lock edge at the trim code
lies between 2.223 GHz, which did not lock, and the 2.28 GHz of the row.

The release bench takes the supply and temperature of its rows' points
(1.71 and 1.89 V at −40 and 125 °C, and 1.71 V at 27 and 70 °C), so at a
crossing only the transistors and passives differ from the sign-off corner.
`fb` ran at 100 MHz after the release at all 30 points.

At `ss_passives_low` and `ss_passives_low_1v89` the low resistors put `vreg`
at 1.624 and 1.646 V at code 63, and the ring's load gates see 2.071 and
2.110 V from gate to source, above the 1.95 V of `div_oxide`. The cells
before the new `d3` driver read the same 2.071 V at `ss_passives_low`
(`signoff sim benches/crossings.toml divider --corner ss_passives_low
--samples 0` on the cells of commit c3e8bcf). The same rise of `vreg` with
temperature misses `div_drift_stretch` there. Both stand in
`signoff/pending`.

The reference follows the ring's load device, so the trim codes at the
crossings stay within 22 to 49, and no code of the range runs the ring at
two thirds of its input. `ss_passives_low` is the reference's weak point: its
mirror copy keeps 0.16 V of saturation margin there, and `vref` rejects
supply ripple by 48.0 dB at 1 MHz against 51.8 dB or more elsewhere. The
regulator still holds `ldo_ripple` at 0.178 mV there.

At `ss_passives_low` the low passives raise the bias core's current as 1/R²,
and the DCO's swing with it. The degenerated tail keeps the pair at 1.816 V
there (`doc/notes/dco-oxide-crossing.md`). At `ss_cold` the output buffer
switches at every band with 1.009 V of swing at 2.4 GHz
(`doc/notes/outbuf-cold-swing.md`).

### `ss_passives_low_1v89`

Further dco figures at this crossing, from the same run:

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

CPU time of each bench in the `make crossings` run above, from the benches'
own `cpu_s` (the benches of one crossing side by side, so each took longer
than alone; the dco as two decks, the release bench once for each of its six
points):

| Bench | `ss_cold` | `ff_hot_low` | `ss_passives_low` | `ff_passives_high` | `ss_passives_low_1v89` |
|---|---|---|---|---|---|
| divider | 74 s | 79 s | 85 s | 75 s | 74 s |
| ldo | 193 s | 178 s | 180 s | 176 s | 177 s |
| dco | 149 s | 149 s | 160 s | 146 s | 138 s |
| release, each point | 60 to 67 s | 53 to 71 s | 59 to 67 s | 55 to 59 s | 57 to 61 s |
