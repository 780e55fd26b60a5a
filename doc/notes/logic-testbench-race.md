# Decision and clock in the same time step

A cycle-model testbench that set `bbpd` and raised `clk` in the same time step
gave results that depended on evaluation order. The run-length logic in
`lock_detect` saw the old decision while the filter saw the new one. Every
testbench now changes `bbpd` at least 1 ns before the clock edge, as the
detector does in the loop, where its output settles 2 ns after the rising
reference edge and the logic clocks on the falling edge.

`$isunknown` on the 132-bit concatenation of the outputs returned true in
Icarus 13 with every bit known. The reset test reduces the outputs with `^`
and compares with `1'bx` instead.
