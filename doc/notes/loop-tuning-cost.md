# Tuning runs restarted the simulator for every code

The first tuning runs changed the codes with `alter` and started a new
transient for each, so every code paid for an operating point with gmin
stepping and a fresh start of the oscillator. Six codes took 950 CPU seconds
at tt (`signoff sim` of the loop bench, schematic). The codes now step inside one transient through PWL sources, the dither
step is measured in the order 0, 2, 0 so that the slow drift of the tail and
switch bias cancels, and each window starts after the switch nodes have
settled.
