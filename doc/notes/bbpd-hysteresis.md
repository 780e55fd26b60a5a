# bbpd: latch gates on op and on gave a hysteresis

With op and on wired straight into a NAND SR latch, the flip point of the
first cut moved by about 2 ps with the previous decision
(`benches/blocks/bbpd_tb.sp` at tt on that cut). The NMOS of each NAND that op
or on drives has its source either at vss or on a floating stack node,
depending on the state held, so the two regenerating nodes carried different
gate capacitance and the dead zone was far wider than the 0.1 ps the detector
must resolve.

We now buffer op and on with equal minimum inverters, which are in the same
state at every ref edge, and use a NOR SR latch on the buffered set and reset.
`make bbpd-bench` gives the same flip point after either decision to within
its 0.05 ps bisection step.
