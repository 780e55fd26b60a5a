# Cross-coupled keeper on the tspc_div2 splitter

We tried a pair of minimum cross-coupled inverters between `state_b` and
`state_d` to pull the `fb` and `fbb` edges together. It made them worse. The
keeper fights the slave latch through the transmission gate, so the `clk` to
`fb` rising delay grew from 367 ps to 480 ps at tt and to 662 ps at ff, and the
skew at the rising edge grew to 14 ps at tt and 24 ps at ss (`tspc_tb.sp` with
the keeper added, schematic). The current of `tspc_div2` also rose by 19 to
64%.

The keeper was removed. The splitter relies on matched branch delays alone.
