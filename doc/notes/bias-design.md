# Bias

The bias is a beta multiplier on res_high_po. The diode mn1 (W = 4 um, L = 1 um) carries 40 uA, which is exactly the mirror density of 10 uA per um at L = 1 um, so vbn needs no trim for the mirrors in other blocks. The degenerated device mn2 runs a quarter of that density at 20 uA. vref is a copy of the 20 uA branch into a res_high_po resistor, so it follows the ratio of two resistors of the same kind.

A weak PMOS (L = 20 um) charges a kick node while vbn is low, and the kick NMOS pulls the PMOS gate line down until the loop carries current. With en low, vbn is pulled to vss, the PMOS gate line to vdd and the kick node to vss. vbn carries 20 pF of cap_mim_m3_1 so that the 5 mA DCO tail (about 4 pF of gate) and its drain kickback do not move it.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `en` | in | high enables, low pulls vbn to vss |
| `vbn` | out | NMOS mirror gate, 10 uA per um at L = 1 um |
| `vref` | out | about 0.6 V, drives gates only |

## Results at tt

Schematic, `benches/blocks/bias_tb.sp` at tt (1.8 V, 27 C).

| Figure | Value |
|---|---|
| vbn | 0.880 V |
| vref | 0.601 V |
| W = 2 um, L = 1 um nfet_01v8 at 0.6 V drain | 20.6 uA |
| Own supply current | 68.6 uA |
| vbn to 0.8 V after en rises (4 pF tail load) | 0.47 us |
| vbn to 0.8 V with vdd and en ramped over 10 us | 8.8 us (vdd near 1.58 V) |
