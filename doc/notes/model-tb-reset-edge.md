# model: controller saw an unknown feedback count

In the first relock runs the trim search of `pecsamp_ctrl` read an unknown
count at every code and reported TRIM_FAIL. The testbench declared `rst_n` as
0 from time zero, which is no edge, so the Gray counter clocked by `fb`, whose
reset is asynchronous, never left its unknown state.

Both model testbenches now start `rst_n` high and pull it low at 0.5 ns.
