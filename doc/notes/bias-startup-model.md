# Start-up device has no slow-corner model

The start-up pull-up was a pfet_01v8 of W = 0.42 um and L = 20 um. At ss the kit's model bin for that size has a negative Pclm, and ngspice stops with a fatal BSIM4 parameter error, so no bias deck ran at ss at all.

Fix: L = 15 um, which has a valid bin at tt, ss and ff and still gives about 1 uA.
