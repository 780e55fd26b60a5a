# Noise budget

The random-jitter rows (`rj`, at most 1.5 ps rms from 10 kHz to 50 MHz, and
the stretch row `rj_stretch` at 1.0 ps) are judged at tt on an estimate made
by the `noise` bench (`benches/noise.py`, with its arithmetic in
`model/noise.py`). ngspice has no periodic noise analysis and its devices are
silent in transient, so no simulated waveform carries random jitter. The bench
measures how sensitive each part of the loop is to a disturbance, takes each
device's noise from `.noise` at frozen bias points, and passes every source
through a linear model of the loop. The result is an estimate from the
schematic and says so in its output. The jitter of a noiseless transient is
never reported as random jitter.

## DCO

We take the impulse sensitivity function (ISF) of the tank from one transient
of the DCO with its real loads: both buffers with 150 fF on `clk_out`, the
injection buffer, the ring and the TSPC stages, the detector as a load on
`fb`, the regulator and bias, and `coil_pi`. The DCO runs at band 15, fine
code 64 and one dither unit, with the ring at the trim code described below.
From 8 ns on, 20 charge kicks of 60 fC are injected into `tp`, 6.618 periods
of the tank apart, so that their phases spread over the cycle. The period
comes from a short run of the same circuit without kicks, because a spacing
fixed at 2.4 GHz fell near 6.5 periods when the tank ran 1.7% slow and left
half the cycle unsampled. Each kick's lasting phase step is fitted from the settled zero
crossings on either side of it, with one slope and a step, which keeps the
DCO's slow drift out of the step. The steps over the charge give the
sensitivity of `tp` in rad/C, and a five-harmonic series through them gives it
at any phase. `tn` is taken as the same function half a cycle later.

The device noise comes from `.noise` at 8 bias points spread over one clean
cycle before the first kick. At each point `tp` and `tn` are held by sources
at their transient values, and each device's noise current into `tp`, into
`tn` and into both together is read. The third gives the sign of the
smaller part against the larger one, at each bias point and frequency
(`doc/notes/noise-tail-sign.md`). These runs use the Sparse solver, because KLU
breaks `.noise`.

Each device's current is weighted by the sensitivity of the node it enters.
The mean of the weighted current over the cycle carries its low-frequency
noise (flicker, and white noise near DC) to the carrier. The spread over the
cycle at the carrier frequency carries its white noise folded down from the
harmonics. The sum of the two, divided by (2πf)², is the device's phase
spectrum.
The same transient also gives the fine step, from the frequency before and
after 32 units are switched at the end of the kicks.

## Other sources

| Source | Model | How it is measured |
|---|---|---|
| Regulator | `vreg` noise times the ring's delay per volt of `vreg` | `.noise` of `vreg` with the injection buffer and the ring as load. The delay per volt is the slope of the `d3` edges' delay behind the injection against `vreg`, across the trim codes that divide by three in the trim run |
| Divider | white, once a reference cycle, 2σ²/f_ref | the TSPC outputs `ph0` and `fb` with the clock parked low sit on an on device, so their integrated `.noise` is kT/C of the node. That voltage over the node's slope in the DCO transient is each edge's jitter, and the two add in quadrature |
| Detector | white, once a reference cycle | a detector copy frozen in its integration phase with equal inputs at the `fb`/`fbb` crossing level. Its reference gate is swept from 0.40 to 1.20 V, and the highest level at which both latch nodes are above 90% of vdd and both pair drains above mid-rail is used. The input-referred density at 1/(2T), over a bandwidth of 1/(2T), is divided by the slope of `fb − fbb`. T runs from the `ref` edge until the latch nodes have fallen by 0.4 V, in a short detector transient with `fb` leading by 20 ps |
| Reference | flat −150 dBc/Hz at 100 MHz | assumed |

## Trim

The ring's trim code comes from the settled search of `benches/trim.py`, the
same as in the loop and spur benches. The ring and its injection buffer,
injected at 2.4 GHz with the tank's swing (0.55 V a side through 140 Ω), run
from a supply ramp of 0.7 to 1.7 V over 400 ns, which gives the window of
`vreg` in which both `d3` and the ring node run at 800 MHz. The regulator's
operating point at every code under the ring's load then picks the code
nearest the middle of that window, and the DCO transient starts with `vreg`
at that code's level. The same ramp gives the ring's delay per volt: the
phase of the `d3` edges behind the injection in each window of the ramp,
fitted against `vreg` across the window. The band is fixed at 15, the middle
of the 32 bands, and the phase noise is given at the frequency found there.

## Loop

The loop is modelled at the reference rate in time units. The detector's gain
is sqrt(2/π)/σ decisions per second of error, where σ is the rms timing error
at the detector. The tracking gear's controller is Kp + Ki/(1 − z⁻¹) with
Kp = 1/16 and Ki = 1/1024 of a fine step, and one fine step held for a cycle
moves the `fb` edge by T_ref·Δf/f0. A code reaches the DCO half a reference
cycle after its decision.

σ is solved together with the gain it sets. Every source is shaped by
1/(1 + G) from 1 kHz to 50 MHz, and the sigma-delta dither adds a uniform
error of one step (step/√12). The smallest σ that agrees with its own gain is
taken, which is where the loop settles from lock. The DCO then passes to the
output through 1/(1 + G) and every other source through G/(1 + G), and the
output spectrum is integrated from 10 kHz to 50 MHz. When σ exceeds 10 ps the
bench says that the loop does not hold the DCO and that the linear estimate
does not apply.

## Results at tt

From the `noise` bench in the CI run of c3e0c9e (`signoff sim
signoff/pecsamp.toml noise --corner tt` within `make test`), schematic, with
the settled trim search. The bench runs at tt only, because both rows carry
that corner alone. Random jitter is an estimate.

| Figure | Value |
|---|---|
| Ring window, trim code | 1.088 to 1.238 V, code 34 (1.166 V) |
| Ring delay per mV of `vreg` | −1.31 ps |
| `vreg` noise at 100 kHz | 136 nV/√Hz |
| DCO frequency at band 15, fine code 64 | 2.3618 GHz |
| Fine step | 172.9 kHz |
| Peak differential swing | 1.165 V |
| Crossing misfit of the kick fits | 10 fs rms |
| Sensitivity of `tp`, mean and first harmonic | −0.0042 and 0.192 rad/pC |
| DCO phase noise at 1 MHz, free-running | −121.2 dBc/Hz |
| Detector integration time | 44.7 ps |
| Detector jitter | 83 fs rms |
| Divider jitter (`ph0` and `fb`) | 38 fs rms |
| Timing error at the detector | 0.64 ps rms |
| Tracking bandwidth | 1.22 MHz |
| Random jitter, DCO part | 0.223 ps |
| Random jitter, regulator part | 0.149 ps |
| Random jitter, reference part | 0.098 ps |
| Random jitter, detector and divider parts | 0.016 and 0.007 ps |
| Random jitter, 10 kHz to 50 MHz (`rj_rms_ps`) | 0.286 ps |
| CPU time of the bench | 466 s |

Both rows are met, `rj` (at most 1.5 ps) and its stretch (at most 1 ps). In
the DCO, the tail device (−125.1 dBc/Hz at 1 MHz), the bias block through the
tail's filtered gate (−125.8 dBc/Hz) and the pair (−128.4 dBc/Hz) are the
largest parts. Before the tail's gate was filtered, the bias block's noise
mirrored into the tail dominated, and an error in the estimate's sign rule
had hidden most of it (`doc/notes/noise-tail-sign.md`). The regulator's part
comes from the ring's delay moving 1.3 ps per mV of its supply.

`doc/phase_noise.png` shows the output phase noise by source and the
free-running DCO, drawn by the same run.

## What the estimate leaves out

- The ring's own device noise and that of its level restorer. The ring is
  injection-locked and follows the tank within its lock range, so only its
  supply sensitivity is counted.
- The TSPC stages' internal nodes, the reference buffer and the logic.
- The limit cycle, beyond the dither's uniform error of one step.
- Mismatch, and the ss and ff corners, which the rows do not ask for.
- The frozen bias points hold every node other than `tp` and `tn` at its DC
  value, so nodes that lag the tank (the tail, for one) are treated as
  quasi-static.
