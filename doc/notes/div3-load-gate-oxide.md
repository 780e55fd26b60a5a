# Ring load gates beyond the oxide rating at high trim codes

The three load gates of `div3` (`xlp1` to `xlp3`) and their copies in
`injbuf` (`xld1` to `xld3`) rest at vss through `xrg` and were driven from
`inj` through `xcc` alone. `inj` swings nearly from rail to rail of vreg and
the gates followed it with about 0.9 of its swing, so the source-gate voltage
of the loads reached about 1.41 times vreg. At ss and code 63 (vreg 1.466 V)
it was 2.07 V, against the 0 to 1.95 V that the SKY130 device details give
for the 1.8 V FETs. The trim search visits every code up to 63 at each cold
start and retrim, so the top code counts. A higher rest level of the gates or
a lower top code does not serve, because the top of ss's plateau needed about
1.42 V with the old coupling.

## Fix

`xcg`, 25 fF of cap_mim_m3_1 from `g` to vss, divides the injection with
`xcc`, and `injbuf`'s copy of the ring input has the same capacitor (`xcgd`).
Both are MIM capacitors, so the division holds over the passives' corners.
We compared these dividers in hand runs of the ring, its buffer and
`tspc_div4` on a stiff vreg at ss (copies of the `ring_plateau` deck, one
with a chirped input for the hold range, schematic, not kept):

| `g` to vss | Gate swing, peak to peak, at 1.466 V | Largest source-gate voltage at 1.466 V | vreg that divides 2.4 GHz by three, 25 mV steps | Hold range at the middle |
|---|---|---|---|---|
| none (before) | 1.25 V | 2.07 V | 1.150 to 1.425 V | not run |
| 18 fF (3 × 3 µm) | 0.88 V | 1.90 V | 1.200 to 1.375 V | not run |
| 25 fF (3.5 × 3.5 µm, kept) | 0.79 V | 1.85 V | 1.225 to 1.375 V | 2.130 to 2.714 GHz |
| 32 fF (4 × 4 µm) | 0.69 V | 1.81 V | 1.250 to 1.375 V | not run |

A 50 fF `xcc` with no capacitor to vss gave 2.03 V, because the three gates
are only about 12 fF. The divided swing narrows the plateau by about 45% at
ss, and its middle stays within 25 mV. In the `divider` bench 25 fF gives
1.839 V at ss and code 63, which keeps 0.11 V for a higher top code and for
the layout, whose wire loads on `g` only lower the swing. 12.5 fF gave
1.939 V there.

The fix costs lock range at ff, where vreg at the trim code is lowest and
the gate swing with it. The ff plateau is 9 codes wide, and a code trimmed
at −40 °C no longer divides by three at 125 °C, because vreg at a fixed code
rises faster with temperature than the ring's window. 12.5 fF did not
restore it either (the same failure at ff). The `divider` bench's figures
with the fix are in `doc/divider.md`.
