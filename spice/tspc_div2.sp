.subckt tspc_div2 vdd vss clk fb fbb rst

* MASTER, transparent while clk is low
* rst holds master low, which sets slave_x high through xsp1, and pulls state
* low, so fb is low and the first fb edge after release is a rising one at
* the first ph0 rise.
xmp1 master_a fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up, 200 MHz needs no more
xmp2 master_x clk master_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up
xmn1 master_x fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmr1 master_r rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset cut, 200 MHz allows a third device in the stack
xmp3 master_b clk master_r vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up
xmp4 master master_x master_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up
xmn2 master master_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmr2 master rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nothing fights it

* SLAVE, transparent while clk is high
xsp1 slave_x master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the stacked nmos
xsn1 slave_x clk slave_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
xsn2 slave_a master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
xsp2 state slave_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the splitter
xsn3 state clk slave_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xsn4 slave_b slave_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xsr1 state rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, slave_x high keeps xsp2 off

* PHASE SPLITTER
* The transmission gate copies state with about the delay of the inverter
* beside it, so fb and fbb switch together. The toggle feedback is taken from
* fbb rather than state_b to keep the two branches equally loaded.
xip state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ with xin and the gate below, sets the fb to fbb skew
xin state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pairs with xip
xtp state_d vss state vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ sized against the inverter
xtn state_d vdd state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* OUTPUT DRIVERS
xfbp fb state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 15 fF of detector, logic and wire
xfbn fb state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xfbbp fbb state_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as fb for equal edges
xfbbn fbb state_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos

* WIRING
cwclk clk vss 1f
cwstate state vss 0.5f
cwstateb state_b vss 0.5f
cwstated state_d vss 0.5f
cwmaster master vss 0.3f
cwslave slave_x vss 0.3f
cwmasterr master_r vss 0.2f
cwrst rst vss 1f

.ends tspc_div2
