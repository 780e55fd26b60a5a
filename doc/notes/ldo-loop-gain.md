# Regulator compensation and loop gain

A 5T amplifier driving the pass gate directly gave two poles below 1 MHz, one at the pass gate and one at the 100 pF output, and the loop had no phase margin. Miller compensation from the gate to vreg would have split them, but it ties the gate to vreg at 1 MHz, so the pass device sees the whole supply ripple on its gate-source voltage.

We keep the gate tracking vdd and make the output pole dominant instead. A res_high_po resistor between the mirror's diode node and the gate caps the amplifier gain near 3, which keeps the gate pole above the crossover of about 10 MHz. No DC current flows in it because both ends sit at the same voltage in balance. The cost is a low DC loop gain (10 to 15), so load regulation is about 220 ohm and the DC line rejection is about 15 dB. The ladder's segment lengths were refitted in simulation with the bench load, so the finite gain is already in the trim law at typical.
