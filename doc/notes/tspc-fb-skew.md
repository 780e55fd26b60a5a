# fb and fbb skew in tspc_div2

The first `tspc_div2` had `fbb` switching 31 ps before `fb` at the rising edge
of `fb` and 40 ps before it at the falling edge (`tspc_tb.sp`, tt, schematic).
Two things made the inverting branch slow. `state_b` carried the toggle
feedback into the master as well as the `fb` driver, and the transmission gate
of the other branch (1 µm over 0.5 µm) was faster than the inverter.

We took the toggle feedback from `fbb` instead, so `state_b` and `state_d`
each drive one output inverter, and resized the splitter with a short sweep.
The inverter is now 1.4 µm over 0.5 µm and the gate 0.6 µm over 0.42 µm. The
skew is −1.5 ps and 1.4 ps at tt, and stays within 9 ps at ss and ff.
