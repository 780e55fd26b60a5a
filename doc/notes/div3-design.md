# Divide-by-three ring and injection buffer

`div3` is a three-stage ring of NMOS drivers with PMOS loads, run from `vreg`.
The three load gates are tied together and driven by the tank through `injbuf`,
so the loads act as the common-mode synchronizer described in section 2.3 of
"Design and Modeling of CMOS Circuits for Low-Power Millimeter-Wave Frequency
Synthesizers". The fundamentals of the three phases cancel in the common mode,
but their third harmonics add. When the load gates are pulled down at 2.4 GHz,
the ring is pulled into step at a third of that rate. The same section shows
the lock range widening as the supply falls, because a squarer ring waveform
carries more third harmonic.

## Ring

The drivers are nfet_01v8_lvt at W = 1 µm, L = 0.3 µm. The loads are
pfet_01v8_lvt at W = 0.92 µm, L = 0.7 µm. Both lengths are twice the lvt
minimum for flicker noise. The load width sets 3·f0 = 2.4 GHz near
vreg = 1.2 V at tt. The load gates (`g`) are AC-coupled from `inj` through a
100 fF cap_mim_m3_1 and held at vss by a 26 kΩ res_xhigh_po, so the loads see a
full `vreg` of gate drive with the injected swing on top.

Node `n1` drives the level restorer: an lvt inverter on `vreg`, a cross-coupled
level shifter on `vdd` whose pull-downs take `n1` and its inverse, and an
inverter that drives `d3`. Nodes `n2` and `n3` carry copies of the restorer
input and of the level-shifter gates, so the three phases see equal loads.

## Injection buffer

`injbuf` takes `tp` through a 50 fF cap_mim_m3_1 into an lvt inverter on `vreg`,
self-biased at its trip point by a 150 kΩ res_xhigh_po. Its output is `inj`. The
`tn` side is the same circuit loaded by a copy of the `div3` input (coupling cap,
gate resistor and three load gates), so the tank sees equal loads on both nodes.
With 0.4 V peak on `tp`, `inj` swings about 1 V peak to peak and the load gates
about ±0.43 V around vss (schematic, tt, one locked run of the testbench circuit
at the plateau middle).

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| `div3` | `vreg` | supply | ring, restorer input inverter and dummies |
| | `vdd` | supply | level shifter and `d3` driver, 1.8 V |
| | `vss` | supply | |
| | `inj` | in | from `injbuf`, 2.4 GHz, about 1 V peak to peak |
| | `d3` | out | 800 MHz CMOS to the `tspc_div4` clock |
| `injbuf` | `vreg` | supply | |
| | `vss` | supply | |
| | `tp` | in | tank node, 0.4 V peak around 1.8 V |
| | `tn` | in | tank node, matched dummy |
| | `inj` | out | to `div3` |

`div3` has 22 MOSFETs, one cap_mim_m3_1 and one res_xhigh_po. `injbuf` has 7
MOSFETs, three cap_mim_m3_1 and three res_xhigh_po.

## Testbench

`benches/blocks/div3_tb.sp` (tt), `div3_tb_ss.sp` and `div3_tb_ff.sp` share the
circuit in `div3_dut.inc` and differ only in the model header. `vreg` comes from
a DC source through 5 Ω with 100 pF standing in for the regulator's output
capacitor. `tp` and `tn` are opposite-phase sines of 0.4 V peak around 1.8 V,
each behind 140 Ω. `d3` is loaded with 10 fF for the `tspc_div4` clock input,
as measured on the TSPC bench, and 3 fF of wire.

The deck first runs the ring free (tank sine off) at 0.9 V to 1.6 V, and finds
the `vreg` at which 3·f0 = 2.4 GHz. It then runs six edge searches, each on the
same lock test:

- the lowest and highest locked input at that `vreg`;
- the lowest and highest `vreg` at which 2.4 GHz locks, which is the plateau
  that the trim search looks for;
- the lowest and highest locked input at the middle of that plateau.

A run is locked when two successive windows of ten `d3` periods, after 24 ns,
each match 3/fin within 0.1%. Each search steps outward (5% in frequency,
25 mV in `vreg`) until a run fails and then bisects four times. The deck also
prints the supply currents and `d3` edges while locked at 2.4 GHz at the
plateau middle, and the small-signal input of `tp` at 2.4 GHz.

## Results

All figures are from the schematic, run by the three decks above. Trim codes
use the regulator's nominal law, vreg = 0.80 V + 12.5 mV per code.

| Figure | tt | ss | ff |
|---|---|---|---|
| 3·f0 at vreg = 1.0 / 1.2 / 1.4 V (GHz) | 1.50 / 2.39 / 3.35 | 1.38 / 2.03 / 2.71 | 1.76 / 2.93 / 4.26 |
| vreg for 3·f0 = 2.4 GHz | 1.203 V | 1.308 V | 1.114 V |
| Lock range at that vreg | 2.244 to 3.140 GHz | 2.119 to 2.891 GHz | 2.400 to 3.297 GHz |
| vreg plateau locking 2.4 GHz | 1.071 to 1.246 V | 1.171 to 1.425 V | 0.986 to 1.114 V |
| Plateau middle, nominal code | 1.159 V, 28.7 | 1.298 V, 39.8 | 1.050 V, 20.0 |
| Lock range at the plateau middle | 2.092 to 2.874 GHz | 2.098 to 2.865 GHz | 2.085 to 2.848 GHz |
| The same, relative to 2.4 GHz | −12.9% / +19.7% | −12.6% / +19.4% | −13.1% / +18.7% |
| `injbuf` current from vreg | 102 µA | 131 µA | 86 µA |
| `div3` current from vreg | 63 µA | 73 µA | 57 µA |
| `div3` current from vdd | 44 µA | 44 µA | 46 µA |
| `d3` edges, 10 to 90% rise / fall | 110 / 117 ps | 153 / 176 ps | 90 / 84 ps |
| `d3` high time per cycle | 0.67 | 0.73 | 0.62 |
| `tp` input at 2.4 GHz, small signal | 10.1 fF, 55 kΩ | 11.9 fF, 43 kΩ | 8.5 fF, 68 kΩ |

Around 1.2 V at tt, 3·f0 rises by about 2.3% per trim code. The ring starts by
itself from the DC operating point in every run at all three corners. One lock
test (50 ns at 2.4 GHz, 50 steps per input cycle) takes 2.1 to 3.6 s of
transient CPU time, and a whole deck of about 50 lock tests 210 to 220 s.

At the plateau middle the lock range contains 2.28 to 2.52 GHz at every corner,
with the low edge at least 180 MHz below 2.28 GHz. The middle moves from code 20 at
ff to code 40 at ss, so the trim must reach at least four codes beyond both.

## Lock range and free-running rate

The lock range is not centred on 3·f0. At tt it runs from −6.5% to +31% around
the `vreg` where 3·f0 = 2.4 GHz, and at ff from 0% to +37%. The most likely
cause is that the injected swing on the load gates raises their mean current,
which makes the injected ring faster than the free one.

The trim search centres on the plateau of codes that lock 2.4 GHz, and the
plateau middle is the operating point. It sits below the free-running crossing
by about 3.5 codes at tt, 5 at ff and 1 at ss. The divider model should be
fitted to the plateau edges rather than to f0.

## Not yet covered

- `d3` is high for 67% of the cycle at tt and 73% at ss, most likely because
  the ring nodes rise slowly through the loads and fall fast. Its edges at ss are
  slightly slower than the 150 ps that the TSPC notes ask for. Neither has
  been checked against `tspc_div4` on a joint bench.
- Mismatch, the temperature crossings and the tank amplitude have not been
  run. The plateau at ff is only ten codes wide.
- In an exploratory schematic run at tt the level shifter stopped at
  vreg = 0.85 V, which bounds the lowest usable code. The decks start at
  0.9 V, and the low end was not checked at ss or ff.
