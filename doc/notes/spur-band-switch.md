# Band switched inside a transient read 80 MHz low

The first band search measured band 0 and then band 31 in one transient of
the whole analog top, switching the band at 14 ns and counting from 19 to
26 ns. The coarse bank had not settled by then. The tank was still rising
through 2.44 to 2.53 GHz, so band 31 read 2.506 GHz, the 1/f² rule picked
band 21 and the main run's carrier landed at 2.485 GHz (hand run of
`benches/spur.py` at tt on the schematic, before the change). Each band end
is now simulated from its own operating point, which costs a second
operating point but needs only 12 ns a run.
