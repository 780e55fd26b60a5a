# TSPC dividers

The 800 MHz output of the divide-by-three ring (`d3`) is brought down to the
100 MHz feedback clock by two TSPC blocks on 1.8 V. `tspc_div4` is a two-flop
Johnson ring clocked by `d3` and gives the Gray-coded state `ph1 ph0` at
200 MHz. `tspc_div2` toggles on the rising edge of `ph0` and gives `fb` and
its complement `fbb` at 100 MHz.

## Design

Both blocks use the same positive-edge flop: a non-precharged TSPC P-latch
(transparent while the clock is low) followed by a non-precharged N-latch
(transparent while it is high), six transistors each. We did not use the
precharged nine-transistor flop because its output dips at every clock edge at
which it holds a one, and `ph0` is the clock of `tspc_div2`. The non-precharged
latches have no node that is restored at every clock edge, so an output moves
only when its value changes.

In `tspc_div4` the second flop's inverted state, which is `ph1`, feeds the
first flop, and the first flop's state feeds the second. Every one of the four
states is on the cycle, so the ring needs no reset and starts from whatever
state the supply ramp leaves. The outputs are inverters on the two flop states.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `clk` | in | `d3`, 800 MHz |
| `ph0` | out | 200 MHz, drives the `tspc_div2` clock and the logic |
| `ph1` | out | 200 MHz, `ph0` delayed by one `clk` period, drives the logic |

On successive rising edges of `clk` the state `{ph1, ph0}` steps through 00,
01, 11, 10 and back to 00. `fb` toggles at the 00 to 01 step, when `ph0`
rises.

In `tspc_div2` the flop state goes through a phase splitter. An inverter gives
`state_b` and a transmission gate gives a copy `state_d` with about the same
delay, and equal inverters drive `fb` and `fbb` from them. The toggle feedback
is taken from `fbb`, which keeps the two branches equally loaded.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `clk` | in | `ph0`, 200 MHz |
| `fb` | out | 100 MHz, drives the detector and the logic |
| `fbb` | out | complement of `fb`, drives the detector |

`tspc_div4` has 28 MOSFETs and `tspc_div2` has 20. Every device is at
L = 0.15 µm. The stacked pull-ups are 1 µm (0.84 µm in `tspc_div2`), the single
pull-downs of the P-latches are minimum width, and the output drivers are
2 µm over 1 µm.

## Results

All figures are from the schematic. The loads are those of the testbench: a
driver sized like an inv_2 standard cell with 5 fF of wire on `clk`, 5 fF of
logic input and 5 fF of wire on `ph0` and `ph1`, and 5 fF of detector input
and 5 fF of wire on `fb` and `fbb`, plus 5 fF of logic input on `fb`. The
corner runs use the same decks with `build/dev/header_ss.spice` or
`build/dev/header_ff.spice` in place of the tt header.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| `ph0`, `ph1`, `fb` rate at `clk` = 800 MHz | 200, 200, 100 MHz | 200, 200, 100 MHz | 200, 200, 100 MHz | `tspc_tb.sp` |
| Gray steps with other than one bit changed, of 16 | 0 | 0 | 0 | `tspc_tb.sp` |
| `fbb` minus `fb` at the `fb` rising edge | −1.5 ps | 4.2 ps | −8.7 ps | `tspc_tb.sp` |
| `fbb` minus `fb` at the `fb` falling edge | 1.4 ps | 6.8 ps | −0.9 ps | `tspc_tb.sp` |
| `clk` to `fb` rising | 367 ps | 478 ps | 298 ps | `tspc_tb.sp` |
| `clk` to `fb` falling | 280 ps | 374 ps | 217 ps | `tspc_tb.sp` |
| `tspc_div4` supply current | 27.8 µA | 27.2 µA | 28.5 µA | `tspc_tb.sp` |
| `tspc_div2` supply current | 11.3 µA | 11.0 µA | 11.6 µA | `tspc_tb.sp` |
| `clk` 10 to 90% rise, fall from the driver | 105, 49 ps | 119, 69 ps | 95, 40 ps | `tspc_tb.sp` |
| `ph0`, `fb`, `fbb` 10 to 90% rise | 106, 106, 96 ps | 127, 127, 122 ps | 93, 93, 81 ps | `tspc_tb.sp` |
| Highest `clk` rate tried that divides correctly | 3.6 GHz | 2.4 GHz | 4.0 GHz | `tspc_fmax.sp` |
| Lowest `clk` rate tried that fails | 3.8 GHz | 3.2 GHz | none up to 4.0 GHz | `tspc_fmax.sp` |
| Slowest `clk` edge tried at 800 MHz, 10 to 90%, that divides correctly | 440 ps | 440 ps | 440 ps | `tspc_edge.sp` |
| Clock input, `tspc_div4` | 9.7 fF rising, 10.2 fF falling | | | `tspc_cin.sp` |
| Clock input, `tspc_div2` | 4.0 fF rising, 4.8 fF falling | | | `tspc_cin.sp` |

The decks are in `benches/blocks/` and are run from the repository root with
`ngspice -b`. `tspc_tb.sp` takes about 10 s of CPU, and `tspc_fmax.sp` and
`tspc_edge.sp` about 50 s each.

## Notes for the neighbouring blocks

- The flops tolerate slow clock edges. At 800 MHz a nearly triangular `clk`
  with 440 ps edges still divides correctly at every corner, so the level
  restorer of `div3` only has to switch rail to rail. We still ask for edges
  of 150 ps or less into the 10 fF of clock input, which keeps the `clk` to
  `fb` delay close to the figures above.
- The skew between `fb` and `fbb` is a constant offset at each corner, so it
  moves the locked phase and not the loop. It was set with 15 fF on `fb` and
  10 fF on `fbb`, and a different detector or logic load will shift it.
- The dynamic nodes hold for at most half a `ph0` period (2.5 ns), and
  `tspc_tb.sp` divides correctly at ss and 125 °C. If `d3` stops, `ph0`, `ph1` and `fb` stop at an
  undefined level, which the logic's count of `fb` edges reads as a stopped
  divider.
- The operating point before a transient is found only after true gmin
  stepping, because the ring has no reset. A `.nodeset` or `uic` may help a
  larger deck that includes these blocks.
