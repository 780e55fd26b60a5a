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
after 32 units are switched at the end of the kicks. The bench gives the
free-running DCO's phase noise at 100 kHz and 1 MHz.

## Ring

The ring is held by its injection, so its own device noise does not build up
as it would in a free-running ring. It moves the phase at which the ring
holds the injection instead. We measure that move in one transient of the
injection buffer and the ring, with the first TSPC stage as load, at the trim
code's `vreg` and driven by a 2.4 GHz tank sine of 0.55 V a side through
140 Ω. After 35 ns of settling, 1 µA is pushed into the three ring nodes and
into the load gates (`g`) at once, for 20 ns at a time, with the signs of the
four rows of a 4 × 4 Hadamard matrix. The mean phase of `d3` over the last
5 ns of each segment (four `d3` periods, which average out the TSPC load's
pattern) gives the four sensitivities by least squares, in seconds of `d3`
an ampere. They are taken at `d3`, the ring's output, so they carry the
division by three. The same run gives the ring's response time τ, in which
the `d3` phase covers 63% of its move at the segment change that moves it
most, and the lock bandwidth 1/(2πτ).

The noise currents come from `.noise` with the tank nodes, the ring nodes and
`g` held at 8 bias points over one clean `d3` cycle before the first segment,
reading the current into each held node (the Sparse solver again). Each
node's current noise, its power averaged over the bias points, times its
sensitivity squared and with a single pole at the lock bandwidth, gives the
`d3` timing spectrum. `fb` samples one `d3` edge a reference cycle, so the
spectrum below 50 MHz enters the loop at its own offset and the part above
50 MHz is folded in as white noise (2σ²/f_ref). Both pass through the loop
as the divider's noise does.

## Other sources

| Source | Model | How it is measured |
|---|---|---|
| Regulator | `vreg` noise times the ring's delay per volt of `vreg` | `.noise` of `vreg` with the injection buffer and the ring as load. The delay per volt is the slope of the `d3` edges' delay behind the injection against `vreg`, across the trim codes that divide by three in the trim run |
| Divider | white, once a reference cycle, 2σ²/f_ref | the TSPC outputs `ph0` and `fb` with the clock parked low sit on an on device, so their integrated `.noise` is kT/C of the node. That voltage over the node's slope in the DCO transient is each edge's jitter, and the two add in quadrature |
| Detector | white, once a reference cycle | a detector copy frozen in its integration phase with equal inputs at the `fb`/`fbb` crossing level. Its reference gate is swept from 0.40 to 1.20 V, and the highest level at which both latch nodes are above 90% of vdd and both pair drains above mid-rail is used. The input-referred density at 1/(2T), over a bandwidth of 1/(2T), is divided by the slope of `fb − fbb`. T runs from the `ref` edge until the mean of the latch nodes has fallen by 0.4 V, in a short detector transient with `fb` leading by 20 ps. The `.noise` sweep runs to 1 THz, because 1/(2T) lies above 10 GHz. The `model` bench measures the same noise at each corner for its detector |
| Ring | the `d3` timing spectrum of the ring's own devices, below 50 MHz at its offset and folded as white noise above | the section above |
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

## Bench facts

- Each kick is fitted on its own. One drift polynomial and a step per kick
  through every crossing of the run left 177 fs of misfit, because the DCO
  drifts while the regulator takes up the ring's load, and the steps came out
  as a ramp with the kick number rather than as a function of phase. Its
  mean read −94 dBc/Hz at 1 MHz from the bias block's flicker noise.
- Kicks a fixed time apart (3 ns) fell on six phases of the cycle. The
  golden-ratio spacing and the check on unsampled phase avoid that.
- The detector must be frozen in its integration phase. With its reference
  high and equal inputs, its latch has regenerated to mid-rail and the input
  pair sits in triode, and `.noise` referred 0.2 to 0.5 mV/√Hz to the input,
  551 fs of jitter.
- A fixed trim code lost the ring's lock once the regulator changed, and the
  ring's supply sensitivity read from the drift of `vreg` during the DCO
  transient had the wrong sign, because tank and regulator settle together.
  The settled search and the ramp's delay fit replace both.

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

From the `noise` bench in the CI run of commit 2667bea (`signoff run
signoff/pecsamp.toml`), on the schematic of every block, with the settled
trim search. The bench runs at tt only, because the random-jitter rows carry that
corner alone. Every figure is an estimate, and the random jitter that the
rows judge (`rj_rms_ps`) is given once, in the README's results table.

| Figure | Value |
|---|---|
| Ring window, trim code | 1.113 to 1.238 V, code 35 (1.1752 V) |
| Ring delay per mV of `vreg` | −2.39 ps |
| `vreg` noise at 100 kHz | 130 nV/√Hz |
| DCO frequency at band 15, fine code 64 | 2.3653 GHz |
| Fine step | 172.7 kHz |
| Peak differential swing | 1.148 V |
| Crossing misfit of the kick fits | 9 fs rms |
| Sensitivity of `tp`, mean and first harmonic | −0.0039 and 0.193 rad/pC |
| DCO phase noise, free-running, at 100 kHz and 1 MHz | −81.1 and −121.3 dBc/Hz |
| Detector integration time | 45.3 ps |
| Detector jitter | 120 fs rms |
| Divider jitter (`ph0` and `fb`) | 61 fs rms |
| Ring sensitivity to current into `g`, `n1`, `n2`, `n3` | 26.5, −12.8, −7.9, 1.1 ps/µA |
| Ring response time | 5.1 ns |
| Ring jitter at `d3`, below 50 MHz and folded from above | 204 and 365 fs rms |
| Timing error at the detector | 0.86 ps rms |
| −3 dB point of the linearised loop | 0.95 MHz |
| Random jitter, DCO part | 0.283 ps |
| Random jitter, regulator part | 0.265 ps |
| Random jitter, ring part | 0.129 ps |
| Random jitter, reference part | 0.087 ps |
| Random jitter, detector and divider parts | 0.021 and 0.011 ps |
| CPU time of the bench | 183 s |

In the DCO, the tail device (−125.0 dBc/Hz at 1 MHz), the bias block
through the tail's filtered gate (−126.2 dBc/Hz) and the pair (−128.2 dBc/Hz)
are the largest parts. From 1 MHz down to 100 kHz the free-running DCO rises
by 40 dB with the devices' flicker noise, which the loop suppresses. The
regulator's part comes from the ring's delay moving 2.4 ps per mV of its
supply. Of the ring's own devices, the current into the load gates moves
`d3` most, because it moves the gate drive of all three loads.
Before the tail's gate was filtered, the bias block's noise mirrored into the
tail dominated, and an error in the estimate's sign rule had hidden most of
it (`doc/notes/noise-tail-sign.md`).

The bench's own −3 dB point comes from the linearised loop at the timing
error it settles to. It is not the `bandwidth` row, which the `model` bench
measures on the bang-bang loop.

`doc/phase_noise.png` shows the output phase noise by source, the ring among
them, and the free-running DCO, drawn by the same run.

## What the estimate leaves out

- The ring's level restorer, level shifter and output driver, and the
  injection buffer's devices other than through the load gates' node.
- The ring's sensitivities are steady-state ones, taken with a single pole
  at the lock bandwidth, and the noise currents are averaged over the cycle
  without weighting by phase. Each current segment lasts about three of the
  ring's response times, so a few percent of the previous segment's move
  remains in each reading.
- The TSPC stages' internal nodes, the reference buffer and the logic.
- The limit cycle, beyond the dither's uniform error of one step.
- Mismatch, and the ss and ff corners, which the rows do not ask for.
- The frozen bias points hold every node other than `tp` and `tn` at its DC
  value, so nodes that lag the tank (the tail, for one) are treated as
  quasi-static.
