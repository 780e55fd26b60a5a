# CLOCK
create_clock -name clk -period 10 [get_ports clk]

# bbpd settles 2 ns after the rising reference edge, 7 ns after this clock's
# rising edge. rst_n, fb and ph are asynchronous and end in two-flop
# synchronizers, so their paths into clk are false.
set_input_delay 7 -clock clk [get_ports bbpd]
set_false_path -from [get_ports rst_n]

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.01 [all_outputs]

# 5% on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# FEEDBACK AND APB
# pecsamp_ctrl_loop has neither. The APB is taken as synchronous to clk with
# 3 ns either side.
if {[llength [get_ports -quiet fb]] > 0} {
  create_clock -name fb -period 6.67 [get_ports fb]
  set_clock_groups -asynchronous -group clk -group fb
  set_false_path -from [get_ports ph]
  set_input_delay 3 -clock clk [get_ports {psel penable pwrite paddr pwdata}]
  set_output_delay 3 -clock clk [get_ports {prdata pready pslverr}]
}
