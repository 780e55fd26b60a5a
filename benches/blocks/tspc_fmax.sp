* tspc_div4 and tspc_div2 across clock rates, division checked at each
.include build/dev/header_tt.spice
.include spice/tspc_div4.sp
.include spice/tspc_div2.sp

* SUPPLIES
vdriver vdd_driver 0 {vdd}
vdiv4 vdd_div4 0 {vdd}
vdiv2 vdd_div2 0 {vdd}

* CLOCK
* The pulse is rewritten for each rate in the control block.
vsource source 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
xdrvp clk source vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn clk source 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
cwclk clk 0 5f

* DIVIDERS
xdiv4 vdd_div4 0 clk ph0 ph1 0 tspc_div4
xdiv2 vdd_div2 0 ph0 fb fbb 0 tspc_div2

* LOADS
* Logic and detector inputs of about 5 fF each, as in tspc_tb.sp.
cwph0 ph0 0 5f
clogicph0 ph0 0 5f
cwph1 ph1 0 5f
clogicph1 ph1 0 5f
cwfb fb 0 5f
clogicfb fb 0 5f
cbbpdfb fb 0 5f
cwfbb fbb 0 5f
cbbpdfbb fbb 0 5f

.option method=trap
.control
set num_threads=1

* Counters are kept as shell variables because every tran opens a new plot.
op
let supply = v(vdd_div4)
set supply = "$&supply"
set wrong = 0
set missing = 0

foreach rate 0.8e9 0.9e9 1.0e9 1.1e9 1.2e9 1.6e9 2.4e9
  let period = 1/$rate
  let width = period/2 - 60e-12
  let step = period/100
  let stop = 100*period
  alter @vsource[pulse] = [ 0 $supply 0 60p 60p $&width $&period ]
  tran $&step $&stop 0 $&step

  let period = 1/$rate
  let start = 20*period
  let half = $supply/2
  let ph0_span = -1
  let ph1_span = -1
  let fb_span = -1
  meas tran ph0_span trig v(ph0) val=$&half rise=1 td=$&start targ v(ph0) val=$&half rise=9 td=$&start
  meas tran ph1_span trig v(ph1) val=$&half rise=1 td=$&start targ v(ph1) val=$&half rise=9 td=$&start
  meas tran fb_span trig v(fb) val=$&half rise=1 td=$&start targ v(fb) val=$&half rise=5 td=$&start
  if ph0_span eq -1 or ph1_span eq -1 or fb_span eq -1
    let count = $missing + 1
    set missing = "$&count"
    echo "clk $rate Hz: an output stopped"
  else
    let ph0_ratio = ph0_span/(8*period)
    let ph1_ratio = ph1_span/(8*period)
    let fb_ratio = fb_span/(4*period)
    let bad = abs(ph0_ratio - 4) gt 0.01 or abs(ph1_ratio - 4) gt 0.01 or abs(fb_ratio - 8) gt 0.01
    if bad
      let count = $wrong + 1
      set wrong = "$&count"
    end
    echo "clk $rate Hz: ph0 divides by $&ph0_ratio, ph1 by $&ph1_ratio, fb by $&fb_ratio, wrong $&bad"
  end
end
echo "rates with a wrong ratio: $wrong, with a stopped output: $missing"
.endc
.end
