* Oxide stress of every 1.8 V device of tspc_div2 behind tspc_div4 and the detector
.include build/dev/header_ff.spice
.include spice/tspc_div4.sp
.include spice/tspc_div2.sp
.include spice/bbpd.sp

.param period=1.25n

* SUPPLIES
vdd vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}
vground vss 0 0

* RING OUTPUT
* An inverter sized like the div3 output driver, with 60 ps source edges.
vsource source 0 pulse(0 {vdd} 1n 60p 60p 565p {period})
xdrvp d3 source vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdrvn d3 source vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE
* 100 MHz through 50 ohm into an inverter pair of about a buf_2 cell
vrefs refs 0 pulse(0 {vdd} 0.6n 60p 60p 4.94n 10n)
rref refs refr 50
xrip refb refr vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin refb refr vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrop ref refb vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xron ref refb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* DIVIDERS AND DETECTOR
xdiv4 vdd vss d3 ph0 ph1 vss tspc_div4
xdiv2 vdd vss ph0 fb fbb vss tspc_div2
xpd vdd vss ref fb fbb out bbpd

* LOADS
* Wires as in pecsamp_analog, and about 2.5 fF for each logic input (a buf_1
* cell's input).
cw_d3 d3 vss 3f
cw_ph0 ph0 vss 4f
cw_fb fb vss 4f
cw_fbb fbb vss 3f
cw_ref ref vss 3f
clogic_fb fb vss 2.5f
clogic_ph0 ph0 vss 2.5f
clogic_ph1 ph1 vss 2.5f
cw_ph1 ph1 vss 4f
cl_out out vss 5f

.option method=trap
.control
set num_threads=1
tran 2p 130n 0 2p

* DEVICE STRESS
* The largest of |Vgs|, |Vgd|, |Vds| and |Vgb| of each device from 20 ns on.
* The lists hold the drain, gate, source and bulk of each device in turn and
* must follow the cell.
set devices = ( xcbp xcbn xcip xcin xrbp xrbn xmtp xmtn xmip xmrp xmin xmrn xmfp xmfn xmkn xmkp xstn xstp xsrp xsip xsin xsrn xsfp xsfn xskp xskn xip xin xtp xtn xfbp xfbn xfbbp xfbbn )
set drains = ( xdiv2.clkb xdiv2.clkb xdiv2.clki xdiv2.clki xdiv2.rstb xdiv2.rstb xdiv2.master xdiv2.master xdiv2.master_b xdiv2.master_b xdiv2.master_b xdiv2.master_a xdiv2.master_k xdiv2.master_k xdiv2.master xdiv2.master xdiv2.slave xdiv2.slave xdiv2.slave_a xdiv2.state xdiv2.state xdiv2.state xdiv2.toggle xdiv2.toggle xdiv2.slave xdiv2.slave xdiv2.state_b xdiv2.state_b xdiv2.state_d xdiv2.state_d fb fb fbb fbb )
set gates = ( ph0 ph0 vss vdd vss vss xdiv2.clki xdiv2.clkb xdiv2.master xdiv2.rstb xdiv2.master xdiv2.rstb xdiv2.master_b xdiv2.master_b xdiv2.clki xdiv2.clkb xdiv2.clki xdiv2.clkb vss xdiv2.slave xdiv2.slave vss xdiv2.state xdiv2.state xdiv2.clki xdiv2.clkb xdiv2.state xdiv2.state vss vdd xdiv2.state_b xdiv2.state_b xdiv2.state_d xdiv2.state_d )
set sources = ( vdd vss ph0 ph0 vdd vss xdiv2.toggle xdiv2.toggle vdd vdd xdiv2.master_a vss vdd vss xdiv2.master_k xdiv2.master_k xdiv2.master_b xdiv2.master_b vdd xdiv2.slave_a vss vss vdd vss xdiv2.toggle xdiv2.toggle vdd vss xdiv2.state xdiv2.state vdd vss vdd vss )
set bulks = ( vdd vss vdd vss vdd vss vdd vss vdd vdd vss vss vdd vss vss vdd vss vdd vdd vdd vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss )
let keep = time gt 20n
let worst = 0
let missing = 0
let count = 34
let i = 1
while i le count
  set name = $devices[$&i]
  set drain = $drains[$&i]
  set gate = $gates[$&i]
  set source = $sources[$&i]
  set bulk = $bulks[$&i]
  let gs = -1
  let gd = -1
  let ds = -1
  let gb = -1
  let gs = vecmax(abs(v($gate) - v($source)) * keep)
  let gd = vecmax(abs(v($gate) - v($drain)) * keep)
  let ds = vecmax(abs(v($drain) - v($source)) * keep)
  let gb = vecmax(abs(v($gate) - v($bulk)) * keep)
  if gs lt 0 or gd lt 0 or ds lt 0 or gb lt 0
    let missing = missing + 1
  end
  let stress = gs
  if gd gt stress
    let stress = gd
  end
  if ds gt stress
    let stress = ds
  end
  if gb gt stress
    let stress = gb
  end
  if stress gt worst
    let worst = stress
    set worst_name = $name
  end
  echo "$name gs $&gs gd $&gd ds $&ds gb $&gb"
  let i = i + 1
end
echo "worst device $worst_name at $&worst V"
echo "devices with a missing node: $&missing"

* OUTPUT LEVELS
let fb_high = vecmax(v(fb) * keep)
let fbb_high = vecmax(v(fbb) * keep)
let ph0_high = vecmax(v(ph0) * keep)
echo "highest fb $&fb_high V, fbb $&fbb_high V, ph0 $&ph0_high V"
.endc
.end
