# Ring slipped while the regulator recovered

The in-lock run first placed the reference at 20 ns. Every code move then had
the right sign, but the errors ran away by tens of picoseconds a cycle, and
`fb` came up to about 1% fast over the first cycles. The tuning deck at the
same codes, run by hand with vreg and `d3` recorded, showed why. When the
ring starts it pulls vreg well below its initial condition, the regulator
takes tens of nanoseconds to recover, and until then the ring runs free,
faster than a third of the DCO. The run now stops for the placement at 60 ns,
after the ring has locked again.
