# Analog blocks

Every block is one subcircuit in `spice/CELL.sp`, on kit devices, with the
port order below. Control inputs swing from `vss` to `vdd`. A higher band,
fine or dither code raises the DCO frequency, so each switched unit adds the
least capacitance when its line is high. `bbpd_out` is 1 when `fb` leads
`ref`, which means the DCO is fast and the logic must lower the code.

Schematics carry junction areas (`ad as pd ps`) on every MOSFET and a plain
capacitor for each estimated wire load, named `cw*`. Resistors and capacitors
that are part of the design are the kit's (`res_high_po_*`, `cap_mim_m3_1`).
No subcircuit of ours is instantiated with `m=`, because ngspice can drop it;
instances are repeated.

## Ports

| Cell | Ports, in order | Supply |
|---|---|---|
| `bias` | `vdd vss en vbn vref` | 1.8 V |
| `ldo` | `vdd vss en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg` | 1.8 V |
| `dco_core` | `vdd vss en vbn tp tn` | 1.8 V |
| `dco_coarse` | `tp tn band0 band1 band2 band3 band4 vdd vss` | 1.8 V |
| `dco_fine` | `vdd vss tp tn fine0 … fine127 dith0 dith1` | 1.8 V |
| `coil_pi` | `tp tn ct` | benches only |
| `outbuf` | `vdd vss vbn tp tn clk_out` | 1.8 V |
| `injbuf` | `vreg vss tp tn inj` | vreg |
| `div3` | `vreg vdd vss inj d3` | vreg, 1.8 V |
| `tspc_div4` | `vdd vss clk ph0 ph1 rst` | 1.8 V |
| `tspc_div2` | `vdd vss clk fb fbb rst` | 1.8 V |
| `bbpd` | `vdd vss ref fb fbb out` | 1.8 V |
| `pecsamp_analog` | `vdd vss en ref coilp coiln clk_out band0 … band4 fine0 … fine127 dith0 dith1 trim0 … trim5 bbpd_out ph0 ph1 fb div_reset` | 1.8 V |

## Signals between blocks

| Net | From | To | Meaning |
|---|---|---|---|
| `vbn` | `bias` | `ldo`, `dco_core`, `outbuf` | gate of an NMOS mirror: a `nfet_01v8` of L = 1 µm carries 10 µA per µm of width at typical |
| `vref` | `bias` | `ldo` | about 0.6 V |
| `vreg` | `ldo` | `injbuf`, `div3` | ring supply, raised by the trim code |
| `tp`, `tn` | tank | `outbuf`, `injbuf`, banks | 2.4 GHz, centred on 1.8 V by the coil's centre tap |
| `inj` | `injbuf` | `div3` | drives the three PMOS load gates together |
| `d3` | `div3` | `tspc_div4` | 800 MHz, CMOS at 1.8 V after the level restorer |
| `ph0` | `tspc_div4` | `tspc_div2`, logic | 200 MHz, Johnson state bit 0 |
| `fb`, `fbb` | `tspc_div2` | `bbpd`, logic | 100 MHz feedback clock and its complement |
| `div_reset` | logic | `tspc_div4`, `tspc_div2` | holds both dividers in reset while high, released on a clock edge |
