* Clock input charge of tspc_div4 and tspc_div2, read through zero-volt probes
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

* CURRENT PROBES
vprobe4 clk clk_div4 0
vprobe2 ph0 clk_div2 0

* DIVIDERS
xdiv4 vdd_div4 0 clk_div4 ph0 ph1 0 tspc_div4
xdiv2 vdd_div2 0 clk_div2 fb fbb 0 tspc_div2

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
tran 6.25p 50n 0 6.25p

* A failed measure keeps its old value, so each result starts at -1.
set results = ( supply clk_up clk_down ph0_up ph0_down q4_up q4_down q2_up q2_down )
foreach name $results
  let $name = -1
end
let missing = 0

* EDGE WINDOWS
meas tran supply find v(vdd_div4) at=1n
let half = supply/2
meas tran clk_up when v(clk)=$&half rise=1 td=30n
meas tran clk_down when v(clk)=$&half fall=1 td=30n
meas tran ph0_up when v(ph0)=$&half rise=1 td=30n
meas tran ph0_down when v(ph0)=$&half fall=1 td=30n

* CHARGE OVER EACH EDGE
let from = clk_up - 300e-12
let to = clk_up + 300e-12
meas tran q4_up integ i(vprobe4) from=$&from to=$&to
let from = clk_down - 300e-12
let to = clk_down + 300e-12
meas tran q4_down integ i(vprobe4) from=$&from to=$&to
let from = ph0_up - 1e-9
let to = ph0_up + 1e-9
meas tran q2_up integ i(vprobe2) from=$&from to=$&to
let from = ph0_down - 1e-9
let to = ph0_down + 1e-9
meas tran q2_down integ i(vprobe2) from=$&from to=$&to

let div4_up = q4_up/supply/1e-15
let div4_down = -q4_down/supply/1e-15
let div2_up = q2_up/supply/1e-15
let div2_down = -q2_down/supply/1e-15
echo "tspc_div4 clk input $&div4_up fF rising, $&div4_down fF falling"
echo "tspc_div2 clk input $&div2_up fF rising, $&div2_down fF falling"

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
