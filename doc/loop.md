# Closed loop

The `loop` bench (`benches/loop.py`) closes the PLL at one corner on the
schematic of every analog block, with the logic in Icarus through `d_cosim`.
signoff runs it at tt, ss and ff and passes the corner's model header and the
blocks' netlist. Every control line of the IP is driven by a kit standard cell
(`inv_1` for the fine and dither lines, `conb_1` ties for band, trim and
enable), the reference reaches the IP through 50 Ω and a `buf_2`, and
`clk_out` carries 150 fF.

## Two runs

A whole loop of about 200 reference cycles on transistors would cost 197 to
261 CPU minutes a corner (225 at tt), projected from the in-lock run's cost
per reference cycle in the CI run, against the 30 minutes a corner that the
specification allows. The
bench therefore uses the specification's two-run form, and it stops with an
error if the measured cost ever falls under 30 minutes, because the whole
loop must then be run instead.

- The settling run (`benches/loop/behavioural.sp`) has a behavioural DCO and
  dividers fitted to the corner's own block runs (the frequency at the preset,
  the fine step and the dither step, with its sign) and a behavioural
  detector, around the same RTL. It starts in the acquisition gear with a
  30 ps phase error, takes a 20 ps reference phase step at cycle 80, detects
  lock, passes through the intermediate gear to tracking and runs to cycle 800.
- The in-lock run has every block on transistors and runs ten reference
  cycles. A pre-run of 30 ns, with the logic held at its preset, finds where
  `fb` falls. The main run repeats it and then places the reference so that
  `fb` lags the detector's balance point by 15 ps.

## Block runs

The script finds its starting point at the corner before the loop runs.

| Run | What it does | Result used |
|---|---|---|
| trim | ring, injection buffer, regulator and bias, injected at 2.4 GHz with the tank's swing, in one transient that steps up every third trim code (100 ns for the first, 40 ns for each after) | the middle of the longest run of codes whose last 12 periods of `d3` and of the ring node `n1` all lie within 3% of 1.25 ns and average within 0.3% of it, and the ring supply there |
| tuning | the whole analog top at fixed codes, band 0 and band 31, then fine codes 89 and 41 and the dither units at the chosen band in one transient each | band, fine preset, fine step, dither step, amplitude |
| detector | the StrongARM with `fb` walking past `ref` by 1 ps a cycle | the skew at which its decision flips |

The trim run stands in for the logic's plateau search, which comes with the
sequencer. The tuning and in-lock runs start with the ring supply at the value
the trim run found, because the regulator's 100 pF takes about 100 ns to
carry the running ring's load from the operating point of a stopped ring.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | 1 when the settling run settles inside ±10 ps and holds lock for 30 or more tracking cycles, and the in-lock run shows one `fb` edge a reference edge, two `ph0` edges an `fb` edge and a correction of the right sign and size |
| `settle_ns` | settling | time from the first active cycle until the phase error stays inside ±10 ps to the end |
| `step_settle_ns` | settling | time from the 20 ps step until the error is back inside ±10 ps |
| `inlock_gain_ratio` | in-lock | the fitted change of the phase slope against the code, over its value from the tuning runs; near 1 when the correction has the right sign and size |
| `amplitude_v`, `startup_ns` | tuning | peak differential tank swing at the preset band, and the time from a 1 mV kick until the swing first reaches 90% of its settled value |
| `power_mw` | in-lock | supply power of the analog blocks and the coil's centre tap over the ten cycles |
| `cpu_s` | all | CPU time of the bench's own simulations |

The in-lock run's phase errors are measured against the detector's balance
point from the detector run, which was 38 ps of `fb` lag at tt. That run drives
`fb` with smooth 35 ps edges, not the divider's own, so the errors can carry a
static offset. In the CI run (schematic) they stayed between −1 and 22 ps over
the ten cycles at every corner.
