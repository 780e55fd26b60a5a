.subckt injbuf vreg vss tp tn inj

* SIGNAL SIDE
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5                 $ 50 fF, several times the inverter input
xrp inj gp vss sky130_fd_pr__res_xhigh_po_0p35 l=20          $ about 150 k, self-bias at the trip point, far above the xcp reactance
xnp inj gp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                             $ lvt for gain at vreg down to 0.9 V, sized for about 0.5 V peak on inj
xpp inj gp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                           $ lvt minimum length, twice xnp for a mid-rail trip point

* DUMMY SIDE
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5                 $ as xcp
xrn injd gn vss sky130_fd_pr__res_xhigh_po_0p35 l=20          $ as xrp
xnn injd gn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                             $ as xnp
xpn injd gn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                           $ as xpp

* COPY OF THE DIV3 INPUT
xcd gd injd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                 $ as div3 xcc
xcgd gd vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5             $ as div3 xcg
xrd gd vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5          $ as div3 xrg
xld1 vreg gd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7
+ ad=0.27 as=0.27 pd=2.42 ps=2.42                             $ as div3 xlp1
xld2 vreg gd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7
+ ad=0.27 as=0.27 pd=2.42 ps=2.42                             $ as div3 xlp2
xld3 vreg gd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7
+ ad=0.27 as=0.27 pd=2.42 ps=2.42                             $ as div3 xlp3
cw_injd injd vss 2f                                           $ same route as inj
cw_gd gd vss 2f                                               $ as div3 cw_g
cbcd injd vss 1.85f                                           $ as div3 cbcc
.ends injbuf
