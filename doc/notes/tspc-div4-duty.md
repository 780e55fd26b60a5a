# Static tspc_div4 lost a count at ss behind the real ring

The first static `tspc_div4` (masters transparent while `clk` is low) divided
correctly in its own decks, which clock it at 50% duty, but in the loop
bench's in-lock run at ss `ph0` ran at 6.25 and 7.5 ns in place of 5 ns, and
`fb` at 12.5 ns (`signoff sim signoff/pecsamp.toml loop --corner ss`, and a
hand run of its in-lock deck to 40 ns, schematic). The ring itself divided by
three throughout, with `d3` at 1.25 ns.

Cause: `d3` from the level shifter and output driver is high for 872 ps and
low for only 378 ps at ss, and its edges take about 150 ps. The masters had
the short phase to settle, and a Johnson state was held for a second clock
from time to time.

Fix: the transmission gates and keepers take the other clock phase, so the
masters are transparent during the long high phase and the slaves during the
short low phase, where they only pass a settled node. `ph0` and `ph1` now
change after the falling edge of `d3`. The same hand run then gave `ph0` at
5.0 ns and `fb` at 10 ns from the second `fb` period on.
