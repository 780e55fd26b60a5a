tspc_div4 and tspc_div2 released from reset on a reference edge
.include build/dev/header_tt.spice
.include spice/tspc_div4.sp
.include spice/tspc_div2.sp

.param period=1.25n

* SUPPLIES
vdd vdd 0 {vdd}

* RING OUTPUT
* Four 800 MHz clocks, each a quarter period later than the one before against
* the reference, through inverters sized like the div3 output driver.
vsource0 source0 0 pulse(0 {vdd} 0 60p 60p 565p {period})
vsource1 source1 0 pulse(0 {vdd} {0.25*period} 60p 60p 565p {period})
vsource2 source2 0 pulse(0 {vdd} {0.5*period} 60p 60p 565p {period})
vsource3 source3 0 pulse(0 {vdd} {0.75*period} 60p 60p 565p {period})
xdrvp0 clk0 source0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdrvn0 clk0 source0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrvp1 clk1 source1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdrvn1 clk1 source1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrvp2 clk2 source2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdrvn2 clk2 source2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrvp3 clk3 source3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdrvn3 clk3 source3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE AND RESET
* The logic's reset flop is clocked by the reference. Here a source behind two
* inverters sized like an inv_1 cell drives rst: low until 8 ns, so the dividers
* run from whatever state they start in, high from 8 ns, and released at 20 ns.
vreset reset_source 0 pwl(0 0 8n 0 8.06n {vdd} 20n {vdd} 20.06n 0)
xrip reset_b reset_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin reset_b reset_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrop rst reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron rst reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwrst rst 0 10f

* DIVIDERS
xdiv4_0 vdd 0 clk0 ph0_0 ph1_0 rst tspc_div4
xdiv2_0 vdd 0 ph0_0 fb0 fbb0 rst tspc_div2
xdiv4_1 vdd 0 clk1 ph0_1 ph1_1 rst tspc_div4
xdiv2_1 vdd 0 ph0_1 fb1 fbb1 rst tspc_div2
xdiv4_2 vdd 0 clk2 ph0_2 ph1_2 rst tspc_div4
xdiv2_2 vdd 0 ph0_2 fb2 fbb2 rst tspc_div2
xdiv4_3 vdd 0 clk3 ph0_3 ph1_3 rst tspc_div4
xdiv2_3 vdd 0 ph0_3 fb3 fbb3 rst tspc_div2

* LOADS
* d3 wire, logic and detector inputs of about 5 fF, as on the other TSPC decks
cwclk0 clk0 0 3f
cwclk1 clk1 0 3f
cwclk2 clk2 0 3f
cwclk3 clk3 0 3f
cph0_0 ph0_0 0 10f
cph0_1 ph0_1 0 10f
cph0_2 ph0_2 0 10f
cph0_3 ph0_3 0 10f
cph1_0 ph1_0 0 10f
cph1_1 ph1_1 0 10f
cph1_2 ph1_2 0 10f
cph1_3 ph1_3 0 10f
cfb0 fb0 0 15f
cfb1 fb1 0 15f
cfb2 fb2 0 15f
cfb3 fb3 0 15f
cfbb0 fbb0 0 10f
cfbb1 fbb1 0 10f
cfbb2 fbb2 0 10f
cfbb3 fbb3 0 10f

.option method=trap
.control
set num_threads=1
tran 5p 52n 0 5p

let half = v(vdd)[0]/2
let release = -1
meas tran release when v(rst)=$&half fall=1 td=19n
let worst_level = 0
let shortest = 1
let longest = 0
let settled_min = 1
let settled_max = 0
let wrong_period = 0
let missing = 0
foreach copy 0 1 2 3

  * held during reset
  meas tran ph0_held find v(ph0_$copy) at=19n
  meas tran ph1_held find v(ph1_$copy) at=19n
  meas tran fb_held find v(fb$copy) at=19n
  meas tran fbb_held find v(fbb$copy) at=19n
  let level = max(max(ph0_held, ph1_held), max(fb_held, v(vdd)[0] - fbb_held))
  if level > worst_level
    let worst_level = level
  end

  * first fb edges after release
  let first = -1
  let second = -1
  let third = -1
  meas tran first when v(fb$copy)=$&half rise=1 td=$&release
  meas tran second when v(fb$copy)=$&half rise=2 td=$&release
  meas tran third when v(fb$copy)=$&half rise=3 td=$&release
  if first < 0 | second < 0 | third < 0
    let missing = missing + 1
  else
    let delay = first - release
    let settled = third - release - 20n
    if delay < shortest
      let shortest = delay
    end
    if delay > longest
      let longest = delay
    end
    if settled < settled_min
      let settled_min = settled
    end
    if settled > settled_max
      let settled_max = settled
    end
    let periods = (third - second)/10n
    if abs(periods - 1) > 1e-3
      let wrong_period = wrong_period + 1
    end
    echo "copy $copy: first fb rise $&delay s after release, third $&settled s after release plus 20 ns"
  end
end
let shortest_ps = shortest/1p
let longest_ps = longest/1p
let worst_level_mv = worst_level/1m
echo "held_level_mv = $&worst_level_mv"
echo "release_delay_min_ps = $&shortest_ps"
echo "release_delay_max_ps = $&longest_ps"
let settled_min_ps = settled_min/1p
let settled_max_ps = settled_max/1p
echo "settled_delay_min_ps = $&settled_min_ps"
echo "settled_delay_max_ps = $&settled_max_ps"
echo "copies_wrong_period = $&wrong_period"
echo "copies_missing_edge = $&missing"
rusage time
echo deck done
.endc
.end
