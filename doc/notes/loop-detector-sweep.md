# Detector sweep stopped on crowded breakpoints

The detector run first drove `fb` from pulse sources whose period was 1 ps
longer than the reference's. Their breakpoints drew closer every cycle, and at
27 ns ngspice stopped with "timestep too small". `fb` and `fbb` now come from
smooth tanh edges of 35 ps, which set no breakpoints.
