# A 4 ps step stopped at the reference's falling edge

To check the 8 ps step of the main run, its tt deck was rerun by hand with a
4 ps maximum step. ngspice stopped at 35.975 ns, on a falling edge of the
reference source, with "timestep too small", naming the branch of `vtrim5`.
A second try with `rshunt=1e12` stopped at the same time, naming the body of
a coarse-bank switch. The cause was not found. The check was made at 5 ps
instead, which ran to the end and is recorded in `doc/spur.md`. The same
failure at 8 ps would stop the bench, because its runner treats a time step
too small as a failed run.
