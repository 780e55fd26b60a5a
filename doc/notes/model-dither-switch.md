# model: dither step read from a switch came out at twice the fine step

To save a run, the dither units were first read by switching them on in the
middle of the fine-code run, 2 ns before a 4 ns reading. On blocks whose
dither units are copies of the fine units, that gave a dither step of about
twice the fine step, while a run of its own gave the two equal to within a
few percent (`model` bench, ff and tt, schematic). A change of two units is
small against what the tank does for a few nanoseconds after line edges.

The dither units are now read from a run of their own that starts at their
code, like the fine codes.
