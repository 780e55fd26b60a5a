# Trim sweep segments too short

The ldo bench first held each swept code for 35 to 40 ns and judged lock over the last 25 ns. After a step of four or eight codes the fast part of vreg's response takes 25 to 30 ns, and while vreg moves the ring's phase slews, so the d3 period was off by more than 0.3% in every window and no code was found to divide by three at tt.

Fix: 55 ns a code and a 22 ns window, which starts about 33 ns after each step. The output capacitor behind 1.5 kohm still settles with a 135 ns time constant, so the swept vreg values stay up to 30 mV away from their final values. The bench therefore takes the trim law from DC operating points of its second regulator and uses the sweep only to find the plateau.
