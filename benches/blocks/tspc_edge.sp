* tspc_div4 and tspc_div2 at 800 MHz with slow clock edges
.include build/dev/header_tt.spice
.include spice/tspc_div4.sp
.include spice/tspc_div2.sp

* SUPPLIES
vdiv4 vdd_div4 0 {vdd}
vdiv2 vdd_div2 0 {vdd}

* CLOCK
* The clock comes through 200 ohm with no buffer, and the pulse edges are
* rewritten for each case in the control block.
vsource source 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
rsource source clk 200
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

foreach edge 60e-12 150e-12 250e-12 350e-12 450e-12 550e-12
  let width = 0.625e-9 - $edge
  alter @vsource[pulse] = [ 0 $supply 0 $edge $edge $&width 1.25e-9 ]
  tran 6.25p 80n 0 6.25p

  let period = 1.25e-9
  let start = 20e-9
  let half = $supply/2
  let low = 0.1*$supply
  let high = 0.9*$supply
  let clk_rise = -1
  let clk_fall = -1
  let ph0_span = -1
  let ph1_span = -1
  let fb_span = -1
  meas tran clk_rise trig v(clk) val=$&low rise=1 td=$&start targ v(clk) val=$&high rise=1 td=$&start
  meas tran clk_fall trig v(clk) val=$&high fall=1 td=$&start targ v(clk) val=$&low fall=1 td=$&start
  meas tran ph0_span trig v(ph0) val=$&half rise=1 td=$&start targ v(ph0) val=$&half rise=9 td=$&start
  meas tran ph1_span trig v(ph1) val=$&half rise=1 td=$&start targ v(ph1) val=$&half rise=9 td=$&start
  meas tran fb_span trig v(fb) val=$&half rise=1 td=$&start targ v(fb) val=$&half rise=5 td=$&start
  let rise_ps = clk_rise/1e-12
  let fall_ps = clk_fall/1e-12
  if clk_rise eq -1 or clk_fall eq -1 or ph0_span eq -1 or ph1_span eq -1 or fb_span eq -1
    let count = $missing + 1
    set missing = "$&count"
    echo "source edge $edge s: a measure failed or an output stopped"
  else
    let ph0_ratio = ph0_span/(8*period)
    let ph1_ratio = ph1_span/(8*period)
    let fb_ratio = fb_span/(4*period)
    let bad = abs(ph0_ratio - 4) gt 0.01 or abs(ph1_ratio - 4) gt 0.01 or abs(fb_ratio - 8) gt 0.01
    if bad
      let count = $wrong + 1
      set wrong = "$&count"
    end
    echo "source edge $edge s: clk 10-90 rise $&rise_ps ps fall $&fall_ps ps, ph0 divides by $&ph0_ratio, fb by $&fb_ratio, wrong $&bad"
  end
end
echo "edges with a wrong ratio: $wrong, with a failed measure: $missing"
.endc
.end
