# Output buffer

The output buffer takes the 2.4 GHz tank swing on `tp` and `tn` and drives the
ADC sampling network (150 fF) on `clk_out` with a full CMOS clock. It is one
subcircuit, `outbuf`, in `spice/outbuf.sp`, with 13 MOSFETs, 9 res_high_po
resistors and 4 cap_mim_m3_1 capacitors.

## Design

The tank sits at vdd through the coil's centre tap, so the input is AC-coupled.

- Two 100 fF MIM capacitors couple `tp` and `tn` onto the gates of an NMOS pair
  (W = 4 µm, L = 0.15 µm). 40 kΩ resistors bias the gates from `vcm`.
- `vcm` is 0.8 vdd (1.44 V at typical), tapped from a string of five equal
  20 kΩ units (18 µA). The tail then sits at 0.40 V.
- The tail is a nfet_01v8 of W = 60 µm and L = 1 µm on `vbn`, 600 µA at
  10 µA/µm. The 1.5 kΩ loads give about 0.9 V of swing on each output.
- Each CML output is AC-coupled again (50 fF) into an inverter with a 50 kΩ
  feedback resistor. The inverter's input rests at its own trip point, so the
  duty cycle holds as the corner moves the threshold.
- The `xp` side drives an 8/20 µm inverter and a 26/66 µm last stage onto
  `clk_out`. The `xn` side drives a copy of the 8/20 µm inverter only, so that
  both CML outputs, and with them `tp` and `tn`, carry the same load.

`clk_out` is in phase with `tp`. The buffer loads each tank node with about
9.4 fF in parallel with about 39 kΩ, which adds 0.4% to the loss of a tank
with 280 Ω differential.

## Ports

| Port | Dir | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `vbn` | in | NMOS mirror gate from `bias` |
| `tp`, `tn` | in | tank nodes, centred on vdd |
| `clk_out` | out | 2.4 GHz CMOS clock into 150 fF |

## Bench

`benches/blocks/outbuf_tb.sp` runs from the repository root with
`ngspice -b`. Each tank node is driven by a 2.4 GHz sine of 0.4 V peak around
vdd through 140 Ω, which is half the tank's parallel resistance, and the two
sides are in opposite phase. `vbn` comes from a diode-connected nfet_01v8
(W = 2 µm, L = 1 µm) fed with 20 µA. `clk_out` is loaded with 150 fF. The deck
then repeats the run at 0.25 V peak to show margin.

The transient is 20 ns with a 2.08 ps step (200 steps a cycle), and every
figure is taken over the last 10 ns (24 cycles). Edges and duty cycle are
averaged over 20 cycles and the input admittance is the fundamental of the
current into each node. A known 10 fF and 40 kΩ on a third drive is read by
the same extraction, and reads 10.0 fF and 39.6 kΩ. The deck prints
`measured 1` only when every crossing was found.

The deck takes about 4.6 s of CPU for both amplitudes.

## Results

All figures are from the schematic. The typical column is the deck as
committed, and the slow and fast columns are the same deck with
`header_ss.spice` or `header_ff.spice` in place of `header_tt.spice`.

| Figure | Target at tt | tt, 0.4 V | tt, 0.25 V | ss, 0.4 V | ss, 0.25 V | ff, 0.4 V | ff, 0.25 V |
|---|---|---|---|---|---|---|---|
| Rise, 10 to 90% (ps) | ≤ 60 | 48.7 | 52.2 | 60.3 | 66.3 | 40.0 | 41.3 |
| Fall, 90 to 10% (ps) | ≤ 60 | 40.0 | 43.2 | 52.7 | 59.7 | 31.7 | 32.4 |
| Duty cycle (%) | 50 ± 3 | 50.5 | 50.4 | 52.1 | 53.6 | 51.0 | 50.7 |
| Supply current (mA) | about 2.6 | 2.52 | 2.46 | 2.40 | 2.32 | 2.65 | 2.63 |
| Input capacitance on `tp` (fF) | | 9.43 | 9.81 | 9.67 | 9.89 | 9.00 | 9.61 |
| Input capacitance on `tn` (fF) | | 9.44 | 9.82 | 9.68 | 9.90 | 9.01 | 9.63 |
| Parallel resistance on `tp` (kΩ) | | 38.7 | 36.8 | 40.5 | 38.7 | 36.7 | 34.8 |

The typical targets are met. At ss the rise time is 0.3 ps over 60 ps, and
with the smaller input the duty cycle is 0.6 points outside 50 ± 3%. Both
corner runs used the bench's ideal 20 µA reference, not the `bias` block.
