# Bang-bang detector

`bbpd` is a StrongARM sense amplifier clocked by `ref`, with `fb` and `fbb` on
its input pair. While `ref` is low, four PMOS precharge `op`, `on`, `dp` and
`dn` to vdd. On the rising edge of `ref` the tail releases the pair, and `op`
falls when `fb` is above `fbb`. Equal minimum inverters buffer `op` and `on`
into a NOR SR latch, which holds through the next precharge, and an inverter
on `qb` drives `out`. An equal dummy inverter loads `q`.

Two changes to the textbook cell each have a note in `doc/notes/`:
- An always-on bridge between `dp` and `dn` keeps the latch regenerating when
  the inputs cross during the decision (`bbpd-latch-stall.md`).
- The buffers keep the latch state off `op` and `on` (`bbpd-hysteresis.md`).

## Ports

| Port | Dir | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `ref` | in | 100 MHz reference, clocks the tail and the precharge devices |
| `fb`, `fbb` | in | feedback clock and its complement from `tspc_div2` |
| `out` | out | 1 when `fb` leads `ref`, valid 2 ns after the `ref` rising edge until the next one |

The cell holds 28 MOSFETs: 12 in the sense amplifier, 4 in the buffers, 8 in
the latch and 4 in the output and dummy inverters. Every device is at
L = 0.15 µm. The input pair is 1 µm wide and the tail 2 µm.

## Balance point

The sense amplifier integrates the input difference for a few tens of
picoseconds after the tail turns on, so the decision flips when the `fb` edge
comes a fixed delay after the `ref` edge. In lock this is a static phase
offset between `fb` and `ref`, and it does not widen the dead zone. The delay
depends on the corner and on the shape of the `fb` edge, so the loop bench
measures it behind the TSPC dividers' own outputs (`doc/loop.md`).

## Testbench

`benches/blocks/bbpd_tb.sp` is run by `make bbpd-bench LOOP_CORNER=tt` (or
`ss`, `ff`), which writes the corner's model header into the run folder with
`scripts/dev_header.sh`. `ref` comes from a pulse through a
`sky130_fd_sc_hd__inv_2` loaded by 7 fF of clock input and wire. `fb` and
`fbb` are complementary 60 ps pulses through 200 Ω with the top level's wire
loads and one logic input on `fb`. The skew is the `fb` rising edge minus the
`ref` rising edge at the pins, at vdd/2. Before each measured cycle one cycle
sets `out` to the opposite of the expected decision, so every row shows a real
transition. `out` is loaded by 5 fF of standard-cell input and 2 fF of wire.

The offset is found by bisection to 0.05 ps between −150 and 250 ps, once
after a 0 and once after a 1. A bisection that never sees both decisions has
no flip inside its bracket and counts as a failure, because it ends at an end
of the bracket with nothing measured. A table of skews around the flip point
follows, and a row fails unless it gives the right decision in both cycles
with `out` steady from 2 ns to the next edge. Every failure prints a line
that starts with `FAIL at`, and the target fails unless the bench counts
none. Settling is the time for which `out` is more than 10% of the supply away from
its final value after the `ref` edge.

## Results

Schematic, `make bbpd-bench LOOP_CORNER=tt` (1.80 V, 27 °C). Both
bisections flipped, every row of the skew table gave the right decision in
both cycles, and the target reported no failure. The run took 58 CPU
seconds (user and system time of `make`).

| Skew from the flip point | Pin skew | Decision | Settling after the `ref` edge | Supply current |
|---|---|---|---|---|
| −200 ps | −152.7 ps | 1 | 310 ps | 5.4 µA |
| −20 ps | 27.4 ps | 1 | 328 ps | 5.4 µA |
| −1 ps | 46.5 ps | 1 | 391 ps | 5.7 µA |
| −0.1 ps | 47.4 ps | 1 | 458 ps | 5.9 µA |
| +0.1 ps | 47.6 ps | 0 | 547 ps | 4.7 µA |
| +1 ps | 48.5 ps | 0 | 487 ps | 4.5 µA |
| +20 ps | 67.5 ps | 0 | 426 ps | 4.2 µA |
| +200 ps | 247.4 ps | 0 | 390 ps | 4.3 µA |

| Figure | tt |
|---|---|
| Flip point after a 0 and after a 1 | 47.45 ps, 47.45 ps |
| Kickback on `fb` held high at the `ref` edge | 8.6 mV |
| Kickback on `fbb` held low at the `ref` edge | 0.3 mV |
| Charge drawn by `fb` over its rising edge, as Q/vdd | 1.6 fF |
| Charge drawn by `fbb` over its falling edge, as Q/vdd | 0.4 fF |

The two input devices are the same size, so `fb` and `fbb` carry the same
small-signal load. The charges over an edge differ because the tail floats
near vdd − Vth when the edge lands. Behind the TSPC dividers' own edges the
flip point is later than with this bench's 48 ps edges (`detector_balance_ps`
of the loop bench, `doc/loop.md`).

The same target at ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), `make
bbpd-bench LOOP_CORNER=ss` and `LOOP_CORNER=ff` on the schematic, flipped in
both bisections and gave the right decision in every row of the table, in 63
and 58 CPU seconds.

| Figure | ss | ff |
|---|---|---|
| Flip point after a 0 and after a 1 | 64.03 ps, 64.08 ps | 34.98 ps, 34.98 ps |
| Slowest settling (+0.1 ps from the flip point) | 766 ps | 392 ps |
| Supply current | 4.3 to 6.0 µA | 4.2 to 6.0 µA |
| Kickback on `fb` held high | 6.0 mV | 10.7 mV |

The flip point moves by 29 ps between the corners, which the loop sees as a
static phase shift of `fb`. The crossings have not been run.

## Planted fault

`tests/faults/bbpd_output_swapped.patch` drives the output inverter from `q`
and the dummy from `qb`, so every decision comes out inverted. On a copy of
the tree with the patch applied, `make bbpd-bench` at tt (schematic) fails
as follows:

- Neither bisection flips. Each ends at the top of its bracket, 250 ps, and
  reports `FAIL at the bisection ...`.
- The skew table is then centred on 250 ps, about 200 ps past the true flip
  point. The four rows below its centre (−200 to −0.1 ps) expect a 1 and get
  it, while the four above it (+0.1 to +200 ps) expect a 0 and get a 1. Each
  of these four reports `FAIL at ... from the flip point`.
- The bench ends with `failures: 6` and the target exits with an error.
