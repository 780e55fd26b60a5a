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

## tspc_div4

`tspc_div4` was not changed, and it alone misses the row at tt and ff (see
`doc/divider.md`). Keeping every node within 60 mV of the rails at ff needs
flops whose internal nodes never float against a clock edge, or a lower
supply for the stage, with the divide-by-four's timing run again.
