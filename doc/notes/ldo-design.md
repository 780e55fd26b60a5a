# Regulator

The regulator is a 5T error amplifier with a native NMOS input pair, a PMOS mirror load and an NMOS tail from vbn (20 uA), driving a pfet_01v8_lvt pass device (W = 100 um, L = 0.35 um). The pass device is 50 times the mirror load, so at 0.5 mA its gate sits at the mirror's diode voltage. A res_high_po ladder of 150 kohm with 64 taps feeds back to the amplifier, and a binary tree of NMOS switches on trim5..trim0 selects the tap (code 0 is the top tap, so a higher code gives a higher vreg). The output carries four cap_mim_m3_1 of 111.65 um square, 100 pF in all. The kit's cap_mim_m3_1 takes its size from w and l only (its mult enters only the mismatch term), so the instances are repeated.

The output pole is dominant. See the note on compensation for why the gate is left to track vdd.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `en` | in | low turns the pass device and the amplifier tail off |
| `vbn` | in | tail mirror gate from the bias |
| `vref` | in | about 0.6 V from the bias |
| `trim0` to `trim5` | in | binary trim code, trim5 is the MSB |
| `vreg` | out | 0.80 V + 12.5 mV per code at typical |

## Results at tt

Schematic, `benches/blocks/ldo_tb.sp` at tt (1.8 V, 27 C), load 2.4 kohm, bias from `spice/bias.sp`.

| Code | vreg | Own current |
|---|---|---|
| 0 | 0.8007 V | 25.3 uA |
| 16 | 1.0006 V | 26.6 uA |
| 31 | 1.1874 V | 27.8 uA |
| 32 | 1.1998 V | 27.9 uA |
| 48 | 1.3973 V | 29.2 uA |
| 55 | 1.4811 V | 29.7 uA |
| 63 | 1.5683 V | 30.3 uA |

A sweep of all 64 codes with the same load gave steps of 12.50 mV at the bottom, 12.42 mV at mid-range and 9.9 mV between codes 62 and 63, where the pass device leaves saturation. The law is monotonic over the whole range.

| Figure | Value |
|---|---|
| Code 31 to 32 step | 12.4 mV, 90% in 18 ns, 27% overshoot, settled to 0.2 mV in 0.1 us |
| Load step of 0.2 mA at code 32 | 44 mV droop, 5 mV undershoot, one cycle, settled in 0.1 us |
| vreg at vdd = 1.69 V, codes 48, 55, 56 | 1.378 V, 1.449 V, 1.458 V |
| 20 mV at 1 MHz on vdd, code 32 | 1.6 mV amplitude on vreg |

## Open points

- The supply-ripple row (at most 1 mV for 20 mV at 1 MHz) is missed by a factor of 1.6 at typical. The DC line rejection is only about 15 dB, because the loop gain is 10 to 15 and the pass device is close to triode at high codes. A longer pass device and a second gain stage ahead of the gate are the next steps.
- At the 1.69 V trough, code 55 (1.481 V at 1.8 V) reaches 1.449 V, so the top usable code for the ripple row is below 55.
- The trim law was fitted at typical only. ss and ff have not been run.
