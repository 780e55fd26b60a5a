# Integral handed to the tracking gear

With the integral handed over unchanged at the gear shift, a cycle model of
the loop lost up to 250 ps of phase in tracking and took over 1000 cycles to
come back. The acquisition limit cycle swings the integral by about a step, and
a window with a few more early than late decisions biases the integral's mean
by Kp/8 a count. The tracking gear's proportional term of 1/16 step cannot hold
that frequency error, and its integral corrects only 1/1024 step a cycle.

The fix restarts the integral from the mean effective code (integral plus
proportional term) over whole limit-cycle periods of the last lock window,
from its first to its last early-to-late flip. A 26-cycle divider gives the
mean, and the gear shifts when it is ready. A window whose detector output has
a run longer than four is not balanced, because a phase transient inside it
biases that mean.

In the cycle model, 35 starts (frequency errors of −2.7 to +2.7 MHz and leads
of −40 to +46 ps, 1200 cycles) all settled to a limit cycle within ±0.6 ps when
no reference step fell inside the measuring window. They were within 10 ps by
cycle 457 and within 3 ps by cycle 660. With the 20 ps step at cycle 80, 11 of
the 35 took the window that held the step without a run longer than four. Their
handover was biased, and 8 to 38 ps of swing remained at cycle 1200. We did not
change the two-gear plan. An intermediate gear (for example Kp = 1, Ki = 1/32
for one window) would hand over a far smaller error and is left for review.
