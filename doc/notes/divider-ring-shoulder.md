# A shoulder on the ring node counted as an island

Near the lower end of the plateau the ring node rises to 0.98 of vreg, falls
to 0.46, rises again to 0.58 and only then falls to the rail. The shoulder
crosses vreg/2 once more in every cycle, so the node's rising crossings came
in pairs 0.76 and 1.24 of a 1.6 GHz period apart. The `divider` bench took
that for a ring held at two thirds of the input, although d3 ran at exactly
800 MHz. It reported code 11 at ff (vreg 0.948 V) as an island. The same
shape showed at tt on a stiff supply at 1.025 V.

A ring held at two thirds swings fully in both of its cycles. On a stiff
supply at ff it falls to 0.02 and 0.28 of vreg and rises to 0.84 and 0.96
(hand run of a copy of the `ring_plateau` deck, schematic). The bench now
counts a ring edge at vreg/2 only on a swing that comes from below 0.4 of
vreg and goes on above 0.6 (`full_swing_rises` in `benches/divider.py`, with
both waveforms in its tests). The same fine pass at ff, classified again,
gives codes 11 and 12 as divided by three, and the next `divider` run at ff
found no island code.
