# Standard-cell buffers doubled the loop's devices

The fine and dither lines were first driven by `buf_1` cells, four
transistors each, which added 520 devices to the 600 of the IP. The in-lock
run took 1250 CPU seconds at tt (a hand run of the loop bench's in-lock stage
on the schematic). The lines are now driven by `inv_1` cells,
and the bridge from the logic inverts to keep the polarity.
