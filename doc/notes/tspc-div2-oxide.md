# Rail overshoot in `tspc_div2`

The TSPC flop of the first cut of `tspc_div2` put more than 1.95 V across
its 1.8 V devices at tt and ff once the static `tspc_div4` drove it. The
block deck `benches/blocks/tspc_oxide.sp` drives the stage from `tspc_div4`,
an inverter sized like the `div3` output driver and the detector, with the
wires of `pecsamp_analog` on `ph0`, `fb` and `fbb`:

| Corner, vdd | Worst 1.8 V device, first cut | Highest `fb` |
|---|---|---|
| tt, 1.80 V | 2.043 V, `xmp2` drain to source | 1.876 V |
| ss, 1.71 V | 1.917 V, `xmn1` drain to source | 1.780 V |
| ff, 1.89 V | 2.157 V, `xmp2` drain to source | 1.967 V |

From `tspc_oxide.sp` at each corner (header line changed), schematic.

## Cause

The stacked nodes of the P-latch (`master_a`, `master_b`) rose to 2.16 V at
ff when `ph0` rose with the stack open, while `master_x` was pulled low, and
the N-latch's stacked node `slave_a` fell to −0.24 V. These are the kicks
that `tspc_div4` had (`doc/notes/divider-vdd-overshoot.md`). `fb` itself
rose to 1.967 V at ff from the Miller bump of the fast `state_b` edge on its
2 µm driver, so the splitter failed as well.

## Attempts

Each candidate kept the ports and the reset of the first cut. They were run
as hand copies at ff of the chain in `tspc_oxide.sp` (kit buf_1 logic loads
and a buf_2 reference driver, decks not kept) and through `tspc_tb.sp` at
each corner with the candidate in place of the cell. Skew is `fbb` minus
`fb` at the rising and at the falling `fb` edge.

| Candidate | Worst at ff | Skew tt | Skew ss | Skew ff |
|---|---|---|---|---|
| First cut | 2.163 V | −1.2, 1.2 ps | 4.3, 6.6 ps | −8.5, −1.2 ps |
| Static flop of `tspc_div4`, 4 fF latch loads, old splitter | 1.959 V, `fb` | −4.2, −1.2 ps | −0.7, 6.7 ps | −11.1, −4.2 ps |
| Two slave nodes, each into its own inverter and driver | 1.955 V | −90 ps | −140, 83 ps | −57, 25 ps |
| Same, 0.42 µm latch gates, 8 fF latch loads | 1.939 V | −18.9, 15.5 ps | −25.6, 26.9 ps | 2.0, −11.2 ps |
| Same, slave gate pmos at 0.52 µm | 1.941 V | 5.2, −8.0 ps | 20.0, −19.1 ps | 15.9, −24.5 ps |
| Same, weak cross-coupled pair on the slave nodes | 1.929 V | −53.9, 49.7 ps | −70.6, 68.0 ps | −25.4, 17.2 ps |
| Static flop, 8 fF latch loads, 2 fF on `state`, `state_b`, `state_d` | 1.945 V, `fb` | −5.6, −2.6 ps | −3.6, 11.5 ps | −13.0, −7.3 ps |
| Same, 4 fF on `state_b` and `state_d`, 2 fF more on `fbb` | 1.940 V | 3.6, 6.1 ps | 14.3, 31.5 ps | −8.9, −4.3 ps |
| Same as two above, splitter pmos at 1.0 µm, 2 fF more on `fbb` | 1.941 V | 7.2, −17.7 ps | 18.5, −6.6 ps | −5.2, −23.5 ps |

With two slave nodes, one node rises through its transmission gate while
the other falls, and the rising one lags by 40 to 100 ps because it passes
through the pmos half, which turns on later and more weakly. Every knob we
tried (first-stage ratio, slave gate widths, the `clkb` inverter) moved that
lag the same way at every corner, with ss two to four times as sensitive as
ff, so a linear fit over three of these candidates still left ±12 ps between
the corners. The single slave node with the old splitter kept the skew of
the first cut, and only the splitter's edges were left to damp.

## Fix

`tspc_div2` keeps its name and ports and is a static master-slave flop of
transmission gates with the clock phases of `tspc_div4` (`clkb` from an
inverter and `clki` from an always-on transmission gate). The slave's
keeper inverter drives the master's input, so the flop toggles. A NAND on
the master output and a NOR on the slave output take the reset, and the
stacked device of each gate is on outside reset, so no node floats. The
phase splitter of the first cut stays, with its gate nmos at 0.55 µm.

The loads are cap_mim_m3_1 with the bottom plate on `vss`: about 8 fF at ff
on each latch node, 2 fF on `state`, `state_b` and `state_d`, 2 fF on `fb`
and `fbb` against the drivers' Miller bump, and 1.3 fF more on `fbb` in
place of the logic's input, which only `fb` drives.

| Corner, vdd | Worst 1.8 V device | Highest `fb` |
|---|---|---|
| tt, 1.80 V | 1.844 V, `xsfp` gate to drain | 1.842 V |
| ss, 1.71 V | 1.749 V, `xcbn` drain to source | 1.744 V |
| ff, 1.89 V | 1.940 V, `xsfp` gate to drain | 1.937 V |

From `tspc_oxide.sp`, schematic. At ff the worst device keeps 10 mV to the
limit. In the hand copy with kit cells as loads, `fb` (1.939 V), `state`
and `clkb` (1.937 V) are the highest nodes, each lifted by the Miller bump
of a fast input edge, as in `tspc_div4`, and `ph0` itself reaches 1.928 V
from the `tspc_div4` driver.

The static stage is slower and draws more current than the TSPC one. At
tt, `ph0` to `fb` rose from 252 and 168 ps to 499 and 614 ps, the supply
current from 11.3 to 25.5 µA and the clock input from 4.9 to 7.3 fF at most
(`doc/divider.md` has the figures at each corner).
