# div3 slow phase settling after lock

With a 150 kΩ bias resistor on the load gates, a schematic run at tt and
2.4 GHz locked but the
`d3` phase kept creeping for more than 20 output cycles. The gate node's time
constant with the 100 fF coupling cap was about 15 ns, and the mean load
current followed it as the gate settled. A short lock test could read such a
run as unlocked.

The resistor is now about 26 kΩ (2.6 ns with the coupling cap). At 2.4 GHz it
is still some forty times the reactance of the coupling cap, so the injected
swing is not noticeably reduced.
