.subckt tspc_div2 vdd vss clk fb fbb rst
* A static transmission-gate flop is used because the stacked nodes of the
* TSPC latches of the first cut floated against the ph0 edges and were kicked
* to 2.16 V at ff. Every node here is driven at all times.

* CLOCK PHASES
* As in tspc_div4: clki copies clk through a gate of about the inverter's
* delay, so that the two gates of each transmission gate switch together.
xcbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sized with xcip so that clkb and clki switch together
xcbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the pmos
xcip clki vss clk vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ sized against the clkb inverter
xcin clki vdd clk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so that clki falls no sooner than clkb rises
xcb clkb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF at ff, as in tspc_div4

* RESET
* rst holds master_b high through its NAND and state low through its NOR,
* whatever clk does, so fb is low and the keepers agree with the forced
* nodes. After release the first fb edge is a rising one at the first clk
* rise that follows a low phase of clk.
xrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, rst is static
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* MASTER, transparent while clk is low
xmtp master clki toggle vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ equal widths so that the gate kicks cancel
xmtn master clkb toggle vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as xmtp
xmip master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives the slave gate and the keeper
xmrp master_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset pull-up, minimum
xmin master_b master master_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair matches the pmos
xmrn master_a rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ on outside reset, so master_a never floats
xmfp master_k master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmfn master_k master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmkn master clki master_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum
xmkp master clkb master_k vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum

* SLAVE, transparent while clk is high
* The keeper inverter's output toggle is also the master's input.
xstn slave clki master_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the master gate
xstp slave clkb master_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the master gate
xsrp slave_a rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on outside reset, so slave_a never floats
xsip state slave slave_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair drives the splitter like one 1 um pmos
xsin state slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ with xsip, sets the state edges that the splitter is matched to
xsrn state rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset pull-down, minimum
xsfp toggle state vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives the master and its load
xsfn toggle state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xskp slave clki toggle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum
xskn slave clkb toggle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper gate, minimum

* KICK LOADS
* Each latch node carries about 8 fF of MIM at ff and the splitter nodes
* 2 fF, bottom plate on vss. With 4 fF on the latch nodes and none on the
* splitter, the Miller bumps took state to 1.948 V and fb to 1.959 V at ff.
xcm master vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcmb master_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcmk master_k vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs slave vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xct toggle vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcst state vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcsb state_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcsd state_d vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* PHASE SPLITTER
* The transmission gate copies state with about the delay of the inverter
* beside it, so fb and fbb switch together.
xip state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ with xin and the gate below, sets the fb to fbb skew
xin state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pairs with xip
xtp state_d vss state vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ sized against the inverter
xtn state_d vdd state vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ wider than minimum, so a falling state passes as fast at ss as the inverter

* OUTPUT DRIVERS
xfbp fb state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 15 fF of detector, logic and wire
xfbn fb state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xfbbp fbb state_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as fb for equal edges
xfbbn fbb state_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF at ff against the drivers' Miller bump
xcfbb fbb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as xcfb
xcbal fbb vss sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 $ stands for the logic's input, which only fb drives

* WIRING
cwclk clk vss 1f
cwclkb clkb vss 1f
cwclki clki vss 0.5f
cwstate state vss 0.5f
cwstateb state_b vss 0.5f
cwstated state_d vss 0.5f
cwmaster master vss 0.3f
cwmasterb master_b vss 0.3f
cwslave slave vss 0.3f
cwtoggle toggle vss 0.3f
cwrst rst vss 1f

.ends tspc_div2
