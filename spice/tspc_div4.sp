.subckt tspc_div4 vdd vss clk ph0 ph1 rst
* A non-precharged TSPC flop is used because the precharged nine-transistor
* flop dips its output on every clock edge at which it holds a one, and ph0
* clocks tspc_div2.

* FIRST FLOP MASTER, transparent while clk is low
xm1p1 master1_a ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
xm1p2 master1_x clk master1_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
xm1n1 master1_x ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm1p3 master1_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
xm1p4 master1 master1_x master1_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
xm1n2 master1 master1_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* FIRST FLOP SLAVE, transparent while clk is high
* rst pulls slave1_x low and cuts its pull-up, so q1 is held high (ph0 low)
* whatever clk does. After release the slave evaluates at once if clk is high,
* so the first ph0 edge comes at release or at the next clk rise.
xs1r1 slave1_r rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ reset cut, twice width in the stack
xs1p1 slave1_x master1 slave1_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair matches the stacked nmos
xs1n1 slave1_x clk slave1_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
xs1n2 slave1_a master1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
xs1r2 slave1_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nothing fights it
xs1p2 q1 slave1_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives both ph0 and master2
xs1n3 q1 clk slave1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xs1n4 slave1_b slave1_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down

* SECOND FLOP MASTER
xm2p1 master2_a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the first flop
xm2p2 master2_x clk master2_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n1 master2_x q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2p3 master2_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p4 master2 master2_x master2_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n2 master2 master2_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND FLOP SLAVE
xs2r1 slave2_r rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the first flop
xs2p1 slave2_x master2 slave2_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs2n1 slave2_x clk slave2_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2n2 slave2_a master2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2r2 slave2_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p2 q2 slave2_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs2n3 q2 clk slave2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n4 slave2_b slave2_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
* ph1 is the inverted second state and closes the Johnson ring into master1.
xo0p ph0 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp ph0 edge into the tspc_div2 clock
xo0n ph0 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xo1p ph1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as ph0 to match the two delays
xo1n ph1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos

* WIRING
cwclk clk vss 2f
cwq1 q1 vss 1f
cwq2 q2 vss 0.5f
cwph1 ph1 vss 1f
cwm1 master1 vss 0.3f
cwm2 master2 vss 0.3f
cws1 slave1_x vss 0.3f
cws2 slave2_x vss 0.3f
cws1r slave1_r vss 0.2f
cws2r slave2_r vss 0.2f
cwrst rst vss 1f

.ends tspc_div4
