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
