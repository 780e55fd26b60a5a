# Failed operating-point search read only while ngspice ran

In one CI run the `divider` bench stopped at its third mismatch sample at tt
with "ngspice exited with 1" on a lock run. The first operating-point search
(`noopiter gminsteps=20`) had failed, ngspice had gone on into its transient,
hit "Timestep too small" and exited, all within the half second between two
looks at the log. The watcher that tells a failed search from a failed
simulation only read the log while ngspice ran, so the failed search was not
seen and the bench did not try the next search, as it had in the CI runs
before, where the machine was busier and the run slower.

Fix: `spice.run` hands the finished log to the watcher as well, before it
judges the exit status, so a failed search is named the same however fast the
run ends (`tests/test_divider.py`).
