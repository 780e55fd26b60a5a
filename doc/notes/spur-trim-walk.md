# Trim walk lagged the regulator and cost five CPU minutes

The first trim search walked the regulator code upwards in steps of four
through one transient of the divider, the regulator and the bias (50 ns for
the first code and 25 ns for each after). The regulator output rose by about
50 mV inside every segment without settling, so each code was judged at
roughly the previous code's level, and the 425 ns walk took about five CPU
minutes at tt (`signoff sim` of the spur bench, schematic, trim stage only).
The search now runs the ring and its injection buffer from a supply ramp
(0.7 to 1.7 V in 400 ns) to find the window of vreg in which they divide by
three, and then reads the regulator's output at all 64 codes from operating
points with the ring's current as load. Both together took 55 to 67 CPU
seconds in the tt runs of the bench.
