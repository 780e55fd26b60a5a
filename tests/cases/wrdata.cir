wrdata layouts
vclk clk 0 pulse(0 1.8 1n 100p 100p 0.9n 2n)
rclk clk out 1k
cout out 0 100f
vdd vdd 0 1.8
rload vdd 0 180

.control
set num_threads=1
tran 100p 5n
wrdata wrdata_multi.txt v(clk) v(out) i(vdd)
set wr_singlescale
wrdata wrdata_single.txt v(clk) v(out) i(vdd)
set wr_vecnames
wrdata wrdata_named.txt v(clk) v(out) i(vdd)
.endc
.end
