# d_cosim ports wider than 32 bits

With `fine[127:0]` as one port, the behavioural loop saw a much lower
effective code than the logic drove. A test module with a 40-bit port showed
that `d_cosim` with Icarus passes only the low 32 bits of a port, and places
them on the wrong lines. Ports of up to 32 bits map correctly, most
significant bit first in the instance's list. `rtl/tb/pecsamp_ctrl_loop_cosim.sv`
therefore splits the bank into four 32-line ports. `sim_args` must name the
compiled file itself (`pecsamp_ctrl_loop.vvp`).
