# The loop did not settle after a temperature step that left the ring at its window edge

In the CI run of 2667bea (`model` bench at ff, model fitted to the
schematic) the die stepped from −40 to 125 °C with trim code 29, which
stays 1.1 mV inside the model's window at 125 °C. The loop stayed in
tracking with lock, but the phase error swung −171, +127 and −75 ps at 1,
12 and 22 µs after the step and was not within 10 ps at the end of the
run, so `model_temperature_relock` was missed at ff.

Cause: at its window edge the ring's lock phase sits about −178 ps from
where it sat at the window's centre (fitted lag 0.40 ps/MHz), and the step
moves it there at once. The tracking gear moves the phase by a fraction of
a picosecond a cycle, so it takes the step up slowly and with overshoot,
and the lock detector does not see it as a loss. With the `div3` and
`tspc_div4` cells of commit c3e8bcf the fitted hot window ended one code
lower, the ring left it, and the loop retrimmed and relocked in 126 µs.

Fix: not made yet. It needs the logic to take a large phase step out of the
tracking gear faster, for example by leaving it on a long one-sided run of
decisions. The row stands in `signoff/pending`.
