# model: detector flip point moved with the time step

To save CPU the detector sweep was first run with a 20 ps maximum step. Its
flip point then came out several picoseconds away from the one found with a
5 ps step, because the StrongARM's regeneration was integrated too coarsely,
and a fine pass placed around the coarse result never saw the flip (tt,
schematic). Tightening `reltol` to 1e-4 at 20 ps did not bring it back.

The sweep runs at a 5 ps maximum step and fewer cycles instead: ten coarse
cycles 12 ps apart, then 13 cycles up and 13 down at 1 ps around the flip.
