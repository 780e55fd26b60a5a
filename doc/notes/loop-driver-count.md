# Standard-cell buffers doubled the loop's devices

The fine and dither lines were first driven by `buf_1` cells, four
transistors each, which added 520 devices to the 600 of the IP and made the
in-lock run the longest of the bench. The lines are now driven by `inv_1`
cells, and the bridge from the logic inverts to keep the polarity. Lines more
than 16 codes from the preset, which the acquisition gear cannot reach in the
run, are held by `conb_1` tie cells, and the run fails if the code reaches
them.
