# Rail overshoot in the 1.8 V part of the divider

Once the load gates were divided (`doc/notes/div3-load-gate-oxide.md`), the
`divider` bench's oxide run (code 63, ring injected at 2.4 GHz, every 1.8 V
FET of `injbuf`, `div3` and `tspc_div4`, the largest of |Vgs|, |Vgd|, |Vds|
and |Vgb| from 20 ns on) found the worst devices on `vdd`, not on `vreg`:

| Corner, vdd | Level shifter (`div3`) | `tspc_div4` | Load gates (vreg domain) |
|---|---|---|---|
| tt, 1.80 V | 2.088 V, `xsp1` gate to source | 2.124 V, `xm1p2` drain to source | 1.787 V |
| ss, 1.71 V | 1.962 V, `xsp1` gate to source | 1.947 V, `xm1p2` drain to source | 1.839 V |
| ff, 1.89 V | 2.203 V, `xsp1` gate to source | 2.282 V, `xm1p2` drain to source | 1.729 V |

From `signoff sim signoff/pecsamp.toml divider --corner CORNER --samples 0`,
schematic, with the level shifter's first pull-ups. A run of the tt deck with
a 3 ps step gave the same levels within 20 mV, so they are not an artefact
of the bench's time step.

## Cause

Both blocks have nodes that are briefly left floating or are driven by
small devices, and a fast edge on a gate couples onto them through the
overlap capacitance:

- `y` in the level shifter falls to −0.31 V at every falling edge of `n1`,
  because the 2 µm `xsn2` couples the ring node's full vreg swing onto a node
  of a few fF. `xsp1` then saw vdd + 0.31 V from gate to source.
- In `tspc_div4` the stacked pull-up nodes (`master1_a`, `master2_a`) rise up
  to 0.27 V above vdd when `d3` rises with the stack open, and
  `master1_x`, `slave1_x` and `q1` overshoot both rails by 0.08 to 0.24 V.

At ff the supply itself is 1.89 V, so any overshoot beyond 60 mV across a
device fails the 1.95 V of the SKY130 device details.

## Attempts on the level shifter

Hand runs of the ring, its buffer and `tspc_div4` on a stiff vreg of 1.32 V
at ff (code 63, schematic, decks not kept):

1. 5 fF of cap_mim_m3_1 from `y` to vss: `xsp1` at 2.014 V.
2. 10 fF from `y` to vss: 1.974 V, and `y` rises more slowly through the
   0.42 µm `xsp2`, which the level shifter cannot afford at 1.4 GHz.
3. `xsn2` at 1 µm: 2.139 V, with less pull-down on `y` at low vreg.
4. Kept: `xsp1` and `xsp2` as pfet_g5v0d10v5 (W = 2 µm, L = 0.5 µm), whose
   oxide takes the dip of `y`. The largest stress of a 1.8 V device in `div3`
   is then `xon`'s drain to source, 1.92 V at ff. On copies of the trim
   search's ramp run, `d3` toggles from 0.81, 0.88 and 0.89 V of vreg at ff,
   tt and ss, and follows the ring up to 1.7 V at every corner. At 1 µm the
   pull-ups lost `d3` edges at ss above 1.5 V, and at 3 µm `d3` started only
   from 0.93 V.

## The TSPC stage

In `tspc_div4` every kick lands on a node that floats. `ph1` rises about
100 ps after `d3`, while the master's clocked pull-up is already off, and
its edge couples through `xm1p1` onto `master1_a`, which then sits at
2.16 V while `master1_x` is pulled to vss (2.28 V across `xm1p2` at ff).
The rise of `d3` itself lifts `master1_x` and `master1_b` by 0.23 V through
the clocked pull-ups as they turn off, and the N-latch's stacked nodes fall
to −0.28 V. Static nodes are not clean either. `ph1`, driven by a 2 µm
inverter into about 7 fF, rose 64 mV past vdd from the Miller bump of its
input edge.

Hand runs of the bench's oxide deck at ff (code 63, schematic, the bench's
own 24.5 ps step, decks not kept), worst 1.8 V device of `tspc_div4`:

| Attempt | Worst |
|---|---|
| First cut, TSPC flops | 2.282 V, `xm1p2` drain to source |
| 2 fF more on every internal node | 2.113 V |
| 5 fF more on every internal node | 2.013 V |
| Static transmission-gate flops, `clk` and an inverted `clkb` on the gates | 2.026 V |
| Second phase `clki` through an always-on transmission gate beside the `clkb` inverter | 2.021 V |
| Dynamic masters without keepers | 2.116 V, the master node at −0.23 V |
| Keepers back, output drivers at 1.26/0.64 µm, 2 fF on the keeper nodes | 1.993 V |
| 4 fF on every internal node, 2 fF on `clkb` and `clki` | 1.936 V, clock input 13 fF at tt |
| Without the load on `clki` | 1.942 V, clock input 10.8 fF at tt |
| Without the loads on the slave nodes | 1.967 V |
| Without the loads on the master nodes | 1.959 V |
| Without the load on `q2` | 1.942 V, 40 ps less clock-to-output delay at ss |
| `clkb` pmos at 1.1 and 1.4 µm | 1.947 and 1.955 V |
| `clki` nmos at L = 0.25 and 0.35 µm | 1.941 V at both |
| Then 3 fF on `clkb`, slave NAND pmos at 0.64 µm, or output drivers at 1.0/0.5 µm | 1.937 to 1.941 V |
| An ideal 2 or 5 kΩ before the clock phases | 1.940 and 1.939 V, at 5 kΩ it divides only up to 1.0 GHz at ss |

The capacitance in these runs was ideal until the MIM loads were placed. A
4 ps step read 2.160 V on the first cut and 2.033 V on the first static
flop, so part of the first cut's figure came from the time step, but its
stress was real at either step.

Fix: `tspc_div4` keeps its name and ports and is built from two static
master-slave flops of transmission gates. Every node is driven at all times,
by the latch input while it is transparent and by a keeper inverter while it
holds. The nmos and pmos gates of each transmission gate take `clki` and
`clkb`, which switch together, so their kicks cancel. `clki`'s nmos is
0.35 µm long because at 0.15 µm `clki` fell about 40 ps before `clkb` rose
and the slave node dipped to −0.05 V. Each internal node carries 4 fF of
cap_mim_m3_1 at ff (`xcm1` to `xcs2k`), and `clkb` 2 fF. A reset NAND in
each slave replaces the TSPC reset devices.

| Corner, vdd | Worst 1.8 V device of `tspc_div4` | `oxide_max_v` (row `div_oxide`) |
|---|---|---|
| tt, 1.80 V | 1.849 V, `xm1kp` gate to source | 1.849 V |
| ss, 1.71 V | 1.747 V, `xm2kp` gate to source | 1.840 V, `xlp1` (vreg domain) |
| ff, 1.89 V | 1.941 V, `xm1tn` gate to source | 1.941 V |

From `signoff sim signoff/pecsamp.toml divider --corner CORNER --samples 0
-j 1`, schematic. The row is met at every corner, with 9 mV to spare at ff,
which misses the 1.92 V that we aimed for. `d3` itself reaches 1.922 V at
ff from `div3`'s driver, so any device gated by the clock sits at that level
before the stage adds its own kicks. At ff the worst nodes are `ph1`
(1.939 V), `clkb` (1.937 V) and the master outputs (1.934 V), each from the
Miller bump of a fast input edge.

The static stage is slower and draws more current than the TSPC one (see
`doc/divider.md`). It divides correctly up to 1.1 GHz at ss, against 2.4 GHz
before, which still covers the 827 MHz that the DCO's top band gives at ss.

`tspc_div2` had the same TSPC latches. It is now a static flop of the same
kind (`doc/notes/tspc-div2-oxide.md`); before that change, driven by the
static `tspc_div4` in a hand copy of the oxide deck at ff, with 15 and 10 fF
on `fb` and `fbb`, its worst device sees 2.215 V (`xmp2` drain to source,
`master_a` at 2.13 V and `slave_a` at −0.28 V). At 200 MHz it can afford
large loads, so MIM loads alone were tried in hand copies (20 fF at ff on
each node, `fb` to `fbb` skew from `tspc_tb.sp`):

| Loaded nodes | Worst at ff | Skew at tt, ss, ff |
|---|---|---|
| none (as committed) | 2.215 V | 1.2, 6.6, 8.5 ps at most |
| every latch node, `state`, `state_b` and `state_d` | 1.934 V | 35, 53, 52 ps at most |
| every latch node and `state` | 1.935 V | 14, 35, 4 ps at most |
| every latch node | 1.957 V, `state` at −0.06 V | 3.4, 10.5, 6.7 ps at most |

A slow `state` edge moves the splitter's inverter and transmission gate
apart, and without its load `state` is kicked past the rails. The block
needs the splitter resized with the loads, or the static flop of
`tspc_div4`, with the detector's skew and the loop bench run again.
