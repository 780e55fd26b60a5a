# div3 ring stalled at low vreg

With nfet_01v8 drivers (W = 1 µm, L = 0.3 µm) the ring did not oscillate at or
below vreg = 1.1 V at tt, in the free-running sweep of `div3_tb.sp` on the
schematic with those sizes. It settled at a DC point with every node near 0.8 V.
There the lvt load is in triode and the driver, with its higher threshold, is
barely on, so each stage has a gain well under the 2 that a three-stage ring
needs. The restorer output stayed flat, which showed up as missing `d3` edges
in the free-running sweep.

The fix is nfet_01v8_lvt drivers at the same size. The DC point drops to where
the load is saturated, and the ring now runs from 0.9 V to 1.6 V at tt.
