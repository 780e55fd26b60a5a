# div3 level shifter stuck at low vreg

In schematic runs at tt with the first level shifter, the ring ran at vreg =
0.85 V to 0.9 V but `d3` stayed low. The level shifter's
lvt pull-downs (W = 1 µm) only see vreg on their gates and could not flip the
cross-coupled pfet_01v8 pair, which has the full 1.8 V of gate drive.

We widened the pull-downs to 2 µm and lengthened the cross-coupled PMOS to
0.5 µm, which fixed the low end but made `x` too slow to rise at vreg = 1.6 V,
where the ring runs at 1.4 GHz, so `d3` was lost there instead. L = 0.3 µm
works from 0.9 V to 1.6 V at tt. The extra gate width on `n1` is repeated on
`n2` and `n3`, so the three phases keep equal loads.
