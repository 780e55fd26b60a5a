# Output buffer loses its swing at ss and −40 °C

At the crossing `ss_cold` (ss transistors, 1.71 V, −40 °C, high passives) the
`dco` bench stops on `clk_out` (`make crossings`, schematic). At band 24, fine
0 (2.368 GHz) the output falls only to 0.197 V, above the 10% level, and 13 of
the 64 band settings, all at band 24 or above, fail the edge check. The others
run at 43.8 to 62.2% duty. A longer hand run at band 24 showed the CML outputs
still swinging 0.78 to 1.70 V, while `xp` swung only 0.32 to 1.21 V, `drv`
0.09 to 1.11 V and `clk_out` 0.43 to 1.77 V.

Cause: the self-biased inverter rests at its own trip point, 0.76 V at
`ss_cold` against 0.86 V at tt, where both of its devices are barely above
threshold. A DC sweep of the three inverter stages gave about a ninth of their
tt current at the trip point. The 2.4/5.8 µm inverter drives the driver at a
fanout of 3.5, so `xp` becomes a slow, nearly sinusoidal wave that the driver
and the last stage no longer square up.

## Attempt 1, not taken

The CML pair, its input coupling and its loads were left alone, so that the
tank sees the same load. The self-biased inverters were doubled to
4.8/11.6 µm (a fanout of 1.8 into the driver), the coupling capacitors went
from 50 to 100 fF, and the driver's PMOS (and the dummy's) from 20 to 21 µm.
The `dco` bench then finished at `ss_cold` with every row met, and the tank's
figures at tt, ss and ff moved by at most 0.5%.

| Figure | tt | ss | ff | `ss_cold` |
|---|---|---|---|---|
| `outbuf_power_mw`, before and after | 4.54, 4.72 | 4.22, 4.47 | 4.91, 5.18 | stopped, 3.70 |
| `outbuf_duty_pct` at 2.4 GHz, before and after | 50.98, 49.20 | 50.82, 49.51 | 50.94, 47.02 | stopped, 52.77 |
| duty over every band run, after (%) | 48.37 to 49.26 | 47.88 to 49.51 | 46.67 to 47.41 | 47.09 to 52.77 |

(`signoff sim signoff/pecsamp.toml dco --corner CORNER` and `signoff sim
benches/crossings.toml dco --corner ss_cold --samples 0` on a copy with the
change, schematic.)

We did not take it. At ff the duty cycle at 2.4 GHz falls to 47.0% and some
bands reach 46.7%, outside the buffer's budget of 50 ± 3% at a sign-off
corner, where the present buffer holds 50.8 to 51.0%. The spread comes from the
CML outputs, which rise through the 1.5 kΩ loads and fall through the tail,
so their duty cycle at the inverter's trip point is 52 to 57%. The inverter
passes this on with a gain that depends on the corner, and a larger inverter
passes more of it. A larger self-bias resistor and capacitor (150 kΩ, 160 fF)
narrowed the spread by less than a point once the bias point had settled. The
next attempt should correct the CML outputs' own duty cycle, for example with
a differential converter in place of the single-ended inverter.

## Attempt 2, taken

The CML outputs' duty cycle comes from the pair's tail. The full tank swing
drove the pair into triode at the peaks, the tail node rode up with the
higher gate, and its 2f ripple through the well and junction capacitance
took current from both sides at once. That common-mode ripple is what made
each output rise and fall at different rates. We changed three things:

- The pair's gate now sits behind a capacitive divider, 22 fF from the tank
  and 11 fF to vss, in place of the 100 fF coupling. It takes the gate swing
  down to about half, and the tank sees about the load of the old coupling
  onto the bare gate. The pair's oxide falls with it.
- The converter keeps attempt 1's coupling (100 fF) and inverters
  (4.8/13 µm, the PMOS trimmed up from 11.6 µm for the duty cycle), with a
  20 kΩ feedback resistor in place of 50 kΩ. With 50 kΩ the bias had not
  settled in the bench's window.
- A cross-coupled inverter pair (2/5 µm) joins `drv` and the other side's
  driver. It holds the two drivers complementary, so the edges of `clk_out`
  follow the differential crossing of the CML outputs. It is a quarter of
  the driver. In a hand deck of the buffer alone, a latch of half the driver
  or more held its state at `ss_cold` with the smallest tank swing. A latch
  between `xp` and `xn` held its state there at half the inverter's size,
  and at a quarter of it barely moved the ff duty cycle.

| Figure | tt | ss | ff | `ss_cold` | `ss_passives_low` |
|---|---|---|---|---|---|
| `outbuf_power_mw`, before and after | 4.55, 5.22 | 4.22, 4.89 | 4.92, 5.81 | not run, 4.00 | 4.65, 5.29 |
| `outbuf_duty_pct` at 2.4 GHz, before and after | 50.90, 49.87 | 50.63, 50.26 | 50.99, 48.62 | not run, 52.29 | 51.39, 50.46 |
| duty over every band run, before (%) | 49.86 to 50.90 | 48.29 to 50.63 | 50.44 to 51.57 | not run | 50.06 to 52.78 |
| duty over every band run, after (%) | 49.51 to 50.09 | 49.79 to 50.27 | 48.46 to 49.03 | 52.01 to 52.71 | 50.02 to 51.27 |
| buffer pair's oxide, before and after (V) | 1.479, 1.286 | 1.570, 1.353 | 1.393, 1.204 | not run, 1.218 | 1.934, 1.585 |

("Before" is the buffer of commit fcc5f5c on a copy of the working tree,
"after" the tree itself, both with the degenerated DCO tail of
`dco-oxide-crossing.md`. The old buffer was not run again at `ss_cold`,
where it stopped the bench as above. The runs are `signoff sim signoff/pecsamp.toml dco
--corner CORNER` and `signoff sim benches/crossings.toml dco --corner CORNER
--samples 0`, schematic.)

The `dco` bench now finishes at `ss_cold` with every row met: 2.0555 to
2.4959 GHz, 33.8% overlap, a fine step of 212.7 kHz, a span of 1.504 band
steps and 1.592 V of oxide on a coarse switch. Between before and after, the
frequencies, overlap, fine step and span moved by at most 0.25% at tt, ss
and ff. The duty cycle stays within 50 ± 3% at every band run of all five
corners, with ff the closest at 48.46%. The buffer takes 0.6 to 0.9 mW more.

At `ss_passives_low` the old buffer's pair read 1.934 V with the degenerated
DCO tail, and set `oxide_max_v` there. With the divider it reads 1.585 V,
and the DCO's own pair (1.785 V) sets the figure.
