* two small blocks for the divider bench's oxide list
.subckt buffer vreg vss in out
xc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=5                   $ coupling
xr g vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xn out g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                             $ pull-down
xp out g vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pull-up
.ends buffer

.subckt stage vdd vss in out
* thick-oxide device, not on the 1.8 V list
xh mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xs out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
c1 out vss 1f
.ends stage
