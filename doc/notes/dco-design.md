# LC DCO

The DCO is an NMOS cross-coupled pair on a 2 nH differential coil, with a
mirrored tail source, a 5-bit coarse bank of MIM capacitors and a 128-unit
thermometer fine bank of MOS varactors with two dither units. The coil's centre
tap is tied to vdd, so the tank nodes sit at vdd and swing about it.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `dco_core` | `vdd vss en vbn tp tn` | pair of `nfet_01v8` W = 100 µm L = 0.15 µm, tail W = 450 µm L = 1 µm, enable gating of the tail gate |
| `dco_coarse` | `tp tn band0 … band4 vdd vss` | fixed MIM of 26 × 26 µm across the tank, 31 equal unit cells, one inverter per bit |
| `dco_fine` | `tp tn fine0 … fine127 dith0 dith1 vdd vss` | 130 equal unit cells, two varactors each (`nfet_01v8` W = 0.42 µm L = 0.3 µm) |
| `coil_pi` | `tp tn ct` | 1 nH and 1.32 Ω a half, 40 fF and 400 Ω to the substrate at each end (Q = 11.06 at 2.4 GHz) |

The design points:

- The pair is sized for 21 mS a device at ss with 2.5 mA each (21.6 mS at ss, 125 °C).
- The tail mirrors `vbn` at 10 µA/µm. It is 450 µm wide rather than 500 µm because its drain sits about 0.2 V above the reference diode and the mirror gains 10%.
- `en` low turns the pass device off and pulls the tail gate to `vss`, so the oscillator stops and draws no current.
- A coarse unit is two 5.6 × 5.6 µm MIM capacitors joined by a differential `nfet_01v8` switch (W = 24 µm). Bit k drives 2^k units, so every step is the same unit and the bank is monotonic.
- The switch nodes are biased through `res_high_po` (0.35 × 100 µm) to the band line itself. An off unit (band bit high) then holds its switch nodes at vdd with the gate at `vss`, and its junctions stay reverse biased through the full swing.
- A fine unit places the varactor gates on the tank and the channels on the control line. A high line leaves the channel depleted, so the unit adds the least capacitance.

## Tuning law

From `benches/blocks/dco_tb.sp` at tt (schematic, 2 kΩ line drivers, 30 fF and 10 fF
buffer loads a side, `dith0` low and `dith1` high).

| Band | Fine | Frequency (GHz) | Amplitude (V, peak differential) |
|---|---|---|---|
| 0 | 64 | 2.2015 | 0.92 |
| 8 | 64 | 2.2998 | 1.01 |
| 16 | 0 | 2.3967 | 1.11 |
| 16 | 64 | 2.4102 | 1.12 |
| 16 | 80 | 2.4136 | 1.12 |
| 16 | 128 | 2.4238 | 1.12 |
| 24 | 64 | 2.5355 | 1.23 |
| 31 | 64 | 2.6611 | 1.34 |

| Figure at tt | Value |
|---|---|
| Fine step, 16 units at band 16 | 212 kHz |
| Fine span, 128 units at band 16 | 27.1 MHz |
| Band step, bands 8 to 16 | 13.8 MHz |
| Fine span over band step | 1.96 |
| Supply current | 5.06 mA |
| Build-up to 90% of amplitude, 1 mV kick | 4.9 ns |

Both steps scale with the cube of the frequency, because each unit moves a fixed
capacitance. Between the measured points we use
f(band, fine) = f(band, 64) + (fine − 64) · 212 kHz · (f / 2.41 GHz)³.

The small-signal bank deck (`benches/blocks/dco_bank_tb.sp`) gives a combined
bank Q of 153 at band 0 and 233 at band 31 at 2.4 GHz, with 27 fF of
differential capacitance a band and 0.38 fF a fine unit.

Interpolated in 1/f² between the measured bands, band 15 at fine 64 runs at
2.3955 GHz and needs a fine code near 86 for 2.4 GHz, so band 15 is the
preset nearest the target. Band 16 would need a fine code near 16.

## Corners

The same deck was run once at ss (1.71 V, 125 °C, capacitors high) and once at
ff (1.89 V, −40 °C, capacitors low), schematic in both cases.

| Figure | ss | tt | ff |
|---|---|---|---|
| Band 0, fine 64 (GHz) | 2.0726 | 2.2015 | 2.3427 |
| Band 16, fine 64 (GHz) | 2.2806 | 2.4102 | 2.5501 |
| Band 31, fine 64 (GHz) | 2.5332 | 2.6611 | 2.7994 |
| Fine step at band 16 (kHz) | 176 | 212 | 251 |
| Fine span over band step | 1.62 | 1.96 | 2.35 |
| Amplitude at band 16 (V) | 0.99 | 1.12 | 1.22 |
| Supply current (mA) | 5.17 | 5.06 | 4.94 |
| Build-up to 90%, 1 mV kick (ns) | 6.1 | 4.9 | 3.9 |

The DCO starts and covers 2.34 to 2.46 GHz at both corners. The bottom of the
range is the tight end at ff, where band 0 at fine 0 reaches about 2.330 GHz.
Scaled to 2.4 GHz, the fine step is 205 to 209 kHz at all three corners. It
rises with the cube of the frequency and passes 300 kHz only above about
2.7 GHz at ff, which the loop never uses. The ss and ff tuning runs used a
kick referred to 1.8 V rather than to the corner's supply, which only affects
the build-up time, so that row comes from a separate run of the first code
with the corrected kick.

## Real buffers on the tank

With `outbuf`, `injbuf` and `div3` in place of the four estimated capacitors
(`benches/blocks/dco_loaded_tb.sp`, tt, `vreg` from a 1.2 V bench source), band
16 at fine 64 runs at 2.4159 GHz, 5.8 MHz above the estimate. The buffers
therefore load each tank node with about 20 fF rather than 40 fF. The
amplitude is 1.11 V, the DCO draws 5.06 mA and `div3` runs at 805.3 MHz,
exactly a third of the tank frequency.

## Amplitude

The banks' Q is three times what the amplitude budget assumed, so the tank's
parallel resistance is close to the coil's own 332 Ω and 5 mA gives about
1.1 V peak differential at 2.4 GHz instead of 0.8 V. We keep 5 mA because the
start-up margin at ss is set by the pair's gm at that current. The varactor
gates then reach vdd + 0.56 V with the line at `vss`, which is above the
thin-oxide rating, so the amplitude or the fine unit's bias must be revisited
before the corners close.

## Settling

The oscillation builds up in about 5 ns from a 1 mV differential kick
(`.ic v(tp)=1.8005 v(tn)=1.7995`), but the tail gate and the coarse switch
nodes then settle over several tens of nanoseconds. Over the measurement window
of 15 ns to 57 ns the frequency still rises by about 330 kHz between its two
halves at band 16. Frequency measurements must therefore compare runs with
equal timing, and a closed-loop run must let the loop absorb this drift before
it is judged.

## Simulation cost

The three DCO cells hold 308 MOSFETs, of which the fine bank holds 260. The
block bench runs at about 0.58 CPU seconds per nanosecond of simulated time
(trap, 8 ps steps, one thread).
