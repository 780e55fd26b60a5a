# Deep n-well diode slowed the DCO transient fourfold

The isolated p-wells of the cross-coupled pair and the output buffer's input
pair were first modelled with the kit's `diode_pw2dn` junction. With it, a
3 ns cut of the `dco` bench's start-up deck at tt took 24 s of CPU instead of
6 s without it. Its size is also written in the kit's own units (a 1 µm²
diode is `area=1e12 perim=4e6`), and our first values (`area=400`) made a
junction of almost nothing, with a run that stopped on a time step too small.
Each junction is now a fixed capacitor to vdd at its capacitance near 0.7 V
of reverse bias: 150 fF for the pair's 400 µm² well and 40 fF for the
buffer's 100 µm².
