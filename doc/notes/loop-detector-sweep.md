# Detector sweep stopped on crowded breakpoints

The detector run first drove `fb` from pulse sources whose period was 1 ps
longer than the reference's. Their breakpoints drew closer every cycle until
ngspice stopped with "timestep too small". The walking clock now comes from a
smooth tanh source, which sets no breakpoints. It drives `d3` through a kit
`buf_2`, so the detector sees the TSPC dividers' own edges.
