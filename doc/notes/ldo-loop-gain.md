# Regulator loop gain capped near 3

The first regulator put a res_high_po resistor across the error amplifier's output to keep the gate pole above the crossover of an output-dominant loop. That capped the amplifier gain near 3, and with a 0.35 um pass device the DC loop gain was 5.4 (tt), 3.5 (ss) and 8.0 (ff). Supply ripple reached 0.87, 1.94 and 0.30 mV on vreg with a clean reference, and the trim law moved by about eight codes between the bench's 2.4 kohm load and the divider.

Fix: the gain cap is gone and the gate pole is made dominant by a capacitor to vdd. Most of the output capacitor sits behind a resistor whose zero cancels the output pole, so the loop holds with the divider stopped and running. The pass device is L = 0.5 um and the input pair and load are long. DC loop gain is now above 40 dB at every corner (`benches/ldo.sp`).
