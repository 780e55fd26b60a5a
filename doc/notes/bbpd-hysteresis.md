# bbpd: latch gates on op and on gave a 2 ps hysteresis

With op and on wired straight into a NAND SR latch, the flip point moved by 2.1 ps with the previous decision (46.1 ps after a 0, 48.2 ps after a 1, `benches/blocks/bbpd_tb.sp` at tt, schematic). The NMOS of each NAND that op or on drives has its source either at vss or on a floating stack node, depending on the state held. So the two regenerating nodes carried different gate capacitance, and the detector had a dead zone far wider than the 0.1 ps it must resolve.

We now buffer op and on with equal minimum inverters, which are in the same state at every ref edge, and use a NOR SR latch on the buffered set and reset. The bisection then gives the same flip point after either decision to within its 0.05 ps step.
