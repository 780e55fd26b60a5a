* tspc_div4 and tspc_div2 at 800 MHz through an inverter driver
.include build/dev/header_tt.spice
.include spice/tspc_div4.sp
.include spice/tspc_div2.sp

* SUPPLIES
* Each block has its own source so that its current can be read.
vdriver vdd_driver 0 {vdd}
vdiv4 vdd_div4 0 {vdd}
vdiv2 vdd_div2 0 {vdd}

* CLOCK
* The inverter stands in for the level restorer of div3, sized as an inv_2
* standard cell, and the pulse edges are 60 ps.
vsource source 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
xdrvp clk source vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn clk source 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
cwclk clk 0 5f

* DIVIDERS
xdiv4 vdd_div4 0 clk ph0 ph1 0 tspc_div4
xdiv2 vdd_div2 0 ph0 fb fbb 0 tspc_div2

* LOADS
* Each logic input is a standard-cell input of about 5 fF, and each detector
* input is one StrongARM input gate of about 5 fF.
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
tran 6.25p 101n 0 6.25p

* A failed measure keeps its old value, so each result starts at -1 and is
* checked at the end.
set results = ( supply ph0_span ph1_span fb_span first_edge fb_rise fbb_fall fb_fall fbb_rise ph0_before_rise ph0_before_fall clk_before_rise clk_before_fall clk_rise clk_fall ph0_rise fb_edge fbb_edge div4_current div2_current )
foreach name $results
  let $name = -1
end
let missing = 0

let period = 1.25e-9
let start = 20e-9
meas tran supply find v(vdd_div4) at=1n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* OUTPUT RATES
meas tran ph0_span trig v(ph0) val=$&half rise=1 td=$&start targ v(ph0) val=$&half rise=13 td=$&start
meas tran ph1_span trig v(ph1) val=$&half rise=1 td=$&start targ v(ph1) val=$&half rise=13 td=$&start
meas tran fb_span trig v(fb) val=$&half rise=1 td=$&start targ v(fb) val=$&half rise=7 td=$&start
let ph0_mhz = 12/ph0_span/1e6
let ph1_mhz = 12/ph1_span/1e6
let fb_mhz = 6/fb_span/1e6
echo "ph0 $&ph0_mhz MHz  ph1 $&ph1_mhz MHz  fb $&fb_mhz MHz"

* GRAY SEQUENCE
* The state is sampled half a clk period after each rising clk edge.
meas tran first_edge when v(clk)=$&half rise=1 td=$&start
let step = 0
let errors = 0
let last = -1
while step lt 16
  let sample = first_edge + (step + 0.5)*period
  let level0 = -1
  let level1 = -1
  meas tran level0 find v(ph0) at=$&sample
  meas tran level1 find v(ph1) at=$&sample
  if level0 eq -1 or level1 eq -1
    let missing = missing + 1
  end
  let bit0 = level0 gt half
  let bit1 = level1 gt half
  let state = 2*bit1 + bit0
  if last ge 0
    let changed = abs(bit0 - last_bit0) + abs(bit1 - last_bit1)
    if changed ne 1
      let errors = errors + 1
    end
  end
  echo "clk edge $&step  ph1 ph0 = $&bit1 $&bit0"
  let last_bit0 = bit0
  let last_bit1 = bit1
  let last = state
  let step = step + 1
end
echo "gray steps that did not change exactly one bit: $&errors"

* FB AND FBB SKEW
meas tran fb_rise when v(fb)=$&half rise=3 td=$&start
meas tran fbb_fall when v(fbb)=$&half fall=3 td=$&start
meas tran fb_fall when v(fb)=$&half fall=3 td=$&start
meas tran fbb_rise when v(fbb)=$&half rise=3 td=$&start
let skew_rise = (fbb_fall - fb_rise)/1e-12
let skew_fall = (fbb_rise - fb_fall)/1e-12
echo "fbb minus fb at the fb rising edge $&skew_rise ps, at the fb falling edge $&skew_fall ps"

* CLK TO FB DELAY
* Taken in two steps, ph0 to fb and clk to ph0, because at ss the sum is
* longer than a clk period. Each step is shorter than its own clock period.
* tspc_div4 steps on the falling edge of clk, so the delay runs from that edge.
let window = fb_rise - 4*period + 0.1e-9
meas tran ph0_before_rise when v(ph0)=$&half rise=1 td=$&window
let window = fb_fall - 4*period + 0.1e-9
meas tran ph0_before_fall when v(ph0)=$&half rise=1 td=$&window
let window = ph0_before_rise - period + 0.05e-9
meas tran clk_before_rise when v(clk)=$&half fall=1 td=$&window
let window = ph0_before_fall - period + 0.05e-9
meas tran clk_before_fall when v(clk)=$&half fall=1 td=$&window
let div2_rise = (fb_rise - ph0_before_rise)/1e-12
let div2_fall = (fb_fall - ph0_before_fall)/1e-12
let delay_rise = (fb_rise - clk_before_rise)/1e-12
let delay_fall = (fb_fall - clk_before_fall)/1e-12
echo "ph0 to fb rising $&div2_rise ps, ph0 to fb falling $&div2_fall ps"
echo "clk falling to fb rising $&delay_rise ps, clk falling to fb falling $&delay_fall ps"

* EDGES
meas tran clk_rise trig v(clk) val=$&low rise=2 td=$&start targ v(clk) val=$&high rise=2 td=$&start
meas tran clk_fall trig v(clk) val=$&high fall=2 td=$&start targ v(clk) val=$&low fall=2 td=$&start
meas tran ph0_rise trig v(ph0) val=$&low rise=2 td=$&start targ v(ph0) val=$&high rise=2 td=$&start
meas tran fb_edge trig v(fb) val=$&low rise=2 td=$&start targ v(fb) val=$&high rise=2 td=$&start
meas tran fbb_edge trig v(fbb) val=$&low rise=2 td=$&start targ v(fbb) val=$&high rise=2 td=$&start

* SUPPLY CURRENTS
* Averaged over eight fb cycles.
let stop = start + 80e-9
meas tran div4_current avg i(vdiv4) from=$&start to=$&stop
meas tran div2_current avg i(vdiv2) from=$&start to=$&stop
let div4_ua = -div4_current/1e-6
let div2_ua = -div2_current/1e-6
echo "supply current tspc_div4 $&div4_ua uA, tspc_div2 $&div2_ua uA"

* MEASURE CHECK
foreach name $results
  if $name eq -1
    echo "measure $name failed"
    let missing = missing + 1
  end
end
echo "failed measures: $&missing"
.endc
.end
