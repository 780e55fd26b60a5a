# Tuning runs restarted the simulator for every code

The first tuning runs changed the codes with `alter` and started a new
transient for each, so every code paid for an operating point with gmin
stepping and a fresh start of the oscillator. The codes now step inside one
transient through PWL sources. The tank still drifts after start-up, so the
high fine code is taken on both sides of the low one and the dither units in
the order 0, 2, 0, and each window opens 2 ns after its code change.
