# Real-number model

`model/pecsamp_model.sv` is the digital view of `pecsamp_analog` together with
the reset of the feedback dividers. Each block is one module in `model/`,
written as its equations, and every parameter of every block is a real
variable that the `model` bench fits at the corner being run. The model never
simulates 2.4 GHz edges. The DCO is an integrated phase, and the ring places
each `d3` edge where that phase reaches its next target, so Icarus handles
eight events a reference cycle and tens of microseconds of loop time take
seconds.

## Blocks

| Module | Instance | Equations |
|---|---|---|
| `bias_model` | `bias` | `ready` rises `bias_settle_ns` after `en` and falls with it |
| `ldo_model` | `ldo` | `vreg` settles towards the level fitted for the trim code plus `vreg_tc · temp_step`, with the time constant `tau` |
| `dco_model` | `dco` | 1/f² is piecewise linear in the band code through band 0, the three measured bands and band 31. Each fine unit and dither unit adds its own step, scaled by (f/f_fit)³ across the bands. A share `fast` of a step acts at once and the rest follows the fine bank's AC-coupled rail with `rail_tau`. The phase integrates the frequency and is re-anchored whenever a control line moves |
| `div3_model` | `div3` | inside the window the ring divides the DCO phase by `ratio`, otherwise it runs free at `free_rate`. The window edges and the free-running rate all scale with the ring speed (1 + `ring_slope` · (vreg − `vreg_fit`)) · (1 + `ring_tc` · `temp_step`) |
| `tspc_model` | `tspc` | Johnson state `{ph1, ph0}` steps 00, 01, 11, 10 on each `d3` fall, and `fb` toggles when `ph0` rises. `div_reset` clears both at once |
| `bbpd_model` | `bbpd` | samples `fb` at `offset` after the `ref` rise, moved by half the hysteresis towards the previous decision and by a normal draw of `noise` rms, and drives `bbpd_out` `delay` later. Inside the metastable window the decision is drawn from the same seeded generator |
| `ref_model` | (bench) | reference with a period, a phase step from a given edge, sinusoidal phase modulation and seeded jitter |

The window law of the ring follows the divider's behaviour on transistors,
where its lock range is not centred on its free-running rate (the trim run's
note on this). We therefore fit the window edges to the trim plateau at
2.4 GHz and take only the slope of the ring speed from a free-running run.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `en` | in | 1 | powers up bias, regulator and DCO |
| `ref` | in | 1 | 100 MHz reference, driven by the bench |
| `band` | in | 5 | coarse band code, higher is faster |
| `fine` | in | 128 | fine lines, counted, so any pattern works |
| `dith` | in | 2 | dither units, counted |
| `trim` | in | 6 | regulator trim code |
| `div_reset` | in | 1 | holds `tspc_div4` and `tspc_div2` at state 00 and `fb` low |
| `bbpd_out` | out | 1 | detector decision, 1 when `fb` leads `ref` |
| `ph` | out | 2 | Johnson state `{ph1, ph0}` |
| `fb` | out | 1 | feedback clock |

`ref` is a keyword of SystemVerilog, so the port is the escaped identifier
`\ref ` and is connected as `.\ref (reference)`. The file has
`timescale 1ns/1fs`.

## Parameters and knobs

The parameter file holds one `name value` pair a line, and lines that are
blank or start with `#` are skipped. It is read at time 0 from
`+model_params=FILE`. Any line that is not a known name and a number stops the
run with `$fatal`. Every name can also be given as a plusarg
(`+div_mode=2`), which is applied after the file. During a run a bench sets
the block variable by hierarchical reference, for example
`tb.model.dco.step = 0.01`, and the block reacts at once.

Defaults are the tt fit of the `model` bench on the blocks as committed at the start of this round, so a bench can run without the file. The two temperature coefficients are the exception and default to 0, so a bench that sets a temperature step must set them too. Fitted
parameters are written by `benches/model.py`. Knobs are left at their
defaults by the fit and are there for benches to set.

| Name | Variable | Unit | Default | Kind | Meaning |
|---|---|---|---|---|---|
| `dco_f_band_low_hz` | `dco.f_band_low` | Hz | 2.2054e9 | fitted | band 0 at `dco_fine_ref` units, no dither |
| `dco_f_band_high_hz` | `dco.f_band_high` | Hz | 2.6626e9 | fitted | band 31, same fine code |
| `dco_band_fit` | `dco.band_fit` | | 15 | fitted | band of the step measurement |
| `dco_f_band_below_hz` | `dco.f_band_below` | Hz | 2.3855e9 | fitted | the band below it, same fine code |
| `dco_f_band_fit_hz` | `dco.f_band_fit` | Hz | 2.3992e9 | fitted | that band, same fine code |
| `dco_f_band_next_hz` | `dco.f_band_next` | Hz | 2.4137e9 | fitted | the band above it, same fine code |
| `dco_fine_ref` | `dco.fine_ref` | units | 64 | fitted | fine count of the band readings |
| `dco_fine_step_hz` | `dco.fine_step` | Hz | 205.4e3 | fitted | one fine unit at `dco_band_fit` |
| `dco_dith_step_hz` | `dco.dith_step` | Hz | 208.1e3 | fitted | one dither unit, with its sign |
| `dco_fast` | `dco.fast` | | 1 | fitted | share of a fine or dither step that reaches the tank at once |
| `dco_rail_tau_ns` | `dco.rail_tau` | ns | 0 | fitted | time constant of the rest, 0 when it all arrives at once |
| `dco_startup_ns` | `dco.startup` | ns | 5.6 | fitted | tank build-up after the bias is ready |
| `dco_step` | `dco.step` | relative | 0 | knob | DCO frequency step (0.01 is +1%) |
| `ldo_vreg_code_0` to `ldo_vreg_code_63` | `ldo.levels[0:63]` | V | 0.8635 + 0.0137 a code | fitted | vreg at each trim code with the ring's load (file only, no plusarg) |
| `ldo_vreg_step_v` | `ldo.vreg_step`, `div3.code_volts` | V | 0.0137 | fitted | mean vreg step a code around the plateau |
| `ldo_tau_ns` | `ldo.tau` | ns | 35.2 | fitted | settling time constant |
| `ldo_vreg_tc_v_per_c` | `ldo.vreg_tc` | V/°C | 0 | fitted | vreg change a degree at the trim code, every code moved alike |
| `div_window_low_hz` | `div3.window_low` | Hz | 1.968e9 | fitted | lowest DCO rate divided by three at `div_vreg_fit_v` |
| `div_window_high_hz` | `div3.window_high` | Hz | 3.076e9 | fitted | highest, same vreg |
| `div_vreg_fit_v` | `div3.vreg_fit` | V | 1.142 | fitted | vreg at the centre of the trim plateau |
| `div_ring_slope_per_v` | `div3.ring_slope` | 1/V | 2.10 | fitted | relative change of ring speed a volt |
| `div_free_rate_hz` | `div3.free_rate` | Hz | 0.724e9 | fitted | `d3` rate running free at `div_vreg_fit_v` |
| `div_vreg_min_v` | `div3.vreg_min` | V | 0.90 | fitted | the ring stops below this |
| `div_mode` | `div3.mode` | | 0 | knob | 0 window law, 1 never locks (runs free), 2 stopped |
| `div_ratio` | `div3.ratio` | | 3 | knob | DCO cycles a `d3` cycle when locked (6 gives 400 MHz, 2 gives 1.2 GHz) |
| `div_window_shift_codes` | `div3.window_shift` | codes | 0 | knob | moves the trim plateau up by this many codes |
| `div_ring_tc_per_c` | `div3.ring_tc` | 1/°C | 0 | fitted | relative ring speed change a degree at fixed vreg |
| `div_lag_ps_per_mhz` | `div3.lag_per_mhz` | ps/MHz | 0 | fitted | the ring's lock phase behind the DCO's for each MHz the DCO runs above the window's centre (`benches/fb_response.py`) |
| `div_lag_tau_ns` | `div3.lag_tau` | ns | 0 | fitted | time constant with which that lag follows a DCO step |
| `tspc_div4_delay_ps` | `tspc.div4_delay` | ps | 300 | fitted | `d3` fall to `ph`, since `tspc_div4` steps on the falling edge |
| `tspc_div2_delay_ps` | `tspc.div2_delay` | ps | 213 | fitted | `ph0` rise to `fb` |
| `bbpd_offset_ps` | `bbpd.offset` | ps | 36.0 | fitted | `fb` after `ref` at the balance point |
| `bbpd_hysteresis_ps` | `bbpd.hysteresis` | ps | 0 | fitted | flip point after a 1 less the one after a 0 |
| `bbpd_window_ps` | `bbpd.window` | ps | 0.2 | fitted | full width of the random decision |
| `bbpd_delay_ps` | `bbpd.delay` | ps | 446 | fitted | `ref` rise to a settled `bbpd_out` |
| `bbpd_noise_ps` | `bbpd.noise` | ps rms | 0 | fitted | the detector's input-referred noise on the sampling instant, a new draw every edge |
| `bbpd_seed` | `bbpd.random_state` | | 1 | knob | seed of the detector's generator, which the fit sets to 1 |
| `bias_settle_ns` | `bias.settle` | ns | 50 | knob | bias start-up |
| `temp_step_c` | `temp_step` | °C | 0 | knob | temperature away from the corner, moves vreg and the ring through their coefficients |
| `dco_fine_units` | `fine_units` | units | 128 | record | bank size, kept for the record |
| `corner_vdd_v` | `vdd` | V | 1.8 | record | supply of the fit, kept for the record |

`tests/test_model_rtl.py` runs the model open loop in Icarus and checks that
a locked `fb` runs at the DCO rate over 24, that fine and dither codes move it
by their steps with the right sign, the knobs for a stopped, free-running and
divide-by-six ring, the Johnson order, and that a garbled or missing parameter
file stops the run.

The knob cases that the logic bench needs map onto these as follows:
- a divider that never locks: `div_mode = 1`;
- a stopped divider: `div_mode = 2`, or a trim code whose vreg is below `div_vreg_min_v`;
- a divider at 400 MHz or 1.2 GHz: `div_ratio = 6` or `div_ratio = 2`;
- a plateau that touches code 63: `div_window_shift_codes` equal to 63 less the upper plateau edge;
- a temperature step: `temp_step_c` with `ldo_vreg_tc_v_per_c` and `div_ring_tc_per_c`, which the `model` bench fits at each corner and whose defaults are 0;
- a DCO frequency step: `dco_step`;
- a reference phase step: `ref_model` with `shift` and `step_edge`.

## The `model` bench

`benches/model.py` fits the model at the corner being run and then closes the
loop around the RTL in Icarus. signoff runs it as the command bench `model`,
which passes the corner's model header and the blocks' netlist. Every
simulation of the bench prints its own CPU time.

### Block runs

All runs are short transients or operating points of the schematic, with
junction areas and estimated wire loads, in `trap` at 8 ps for the 2.4 GHz
runs (about 50 points a cycle) and 5 ps for the detector.

| Run | Circuit and stimulus | Parameters taken |
|---|---|---|
| `free` | `injbuf`, `div3` and `tspc_div4` with the tank at rest, the ring supply stepped through 0.8, 1.0, 1.15, 1.3 and 1.45 V | ring speed slope and free-running rate, lowest supply that runs |
| `window` | the same with a 2.4 GHz tank sine of 0.55 V a side through 140 Ω, the ring supply ramped at 2.5 mV/ns over the speeds 0.45 to 1.25 of lock, from no lower than 0.8 V | vreg at both ends of the longest span where `d3` and the ring node both divide by three, and the ring's current there |
| `regulator` | `bias` and `ldo` loaded by a resistor that draws the ring's current at the plateau centre, one operating point a trim code | vreg at every code |
| `settling` | the same, a four-code trim step | regulator time constant |
| `tspc` | `tspc_div4` and `tspc_div2` clocked at 800 MHz through 200 Ω, loaded by the detector and logic inputs | `d3` to `ph` and `ph0` to `fb` delays, slope of `fb − fbb` where it rises through zero and the level of `fb` there |
| `dco_ends` | bias, tank, banks, coil, output buffer on 150 fF, injection buffer and ring, bands 0, 16 and 31 at 64 fine units | band law |
| `dco_fine_low` | the same at the band nearest 2.4 GHz by that law, 32 fine units from the operating point, then 96 | fine step from the settled rail, share of a step that arrives at once |
| `dco_fine_high`, `dco_dither` | the same, 96 fine units from the operating point, then the two neighbouring bands, and 96 units with both dither units from their own operating point | dither step, band law near lock, band and preset of the loop runs |
| `dco_bands_further` | run only when none of the three bands reaches 2.4 GHz within the fine bank, three more bands in that direction | band law near lock |
| `detector_coarse`, `detector_fine` | StrongARM with `ref` from an `inv_2` and `fb`, `fbb` from 35 ps edges through 200 Ω, one skew a cycle, 12 ps apart, then 1 ps up and down through the flip | offset, hysteresis, slowest settling, and from the fine pass the integration time |
| `frozen` | the `noise` bench's detector copy frozen in its integration phase, inputs equal at the `fb` level of the `tspc` run, `.noise` at each reference gate level from 0.40 to 1.20 V | input-referred noise density |
| `window_125`, `window_m40` | the `window` deck at the other temperature end, the ramp from 60 mV below the corner's window to 120 mV above it when warmer, 100 mV and 60 mV when cooler | ring temperature coefficient |
| `regulator_125`, `regulator_m40` | the `regulator` deck at the other temperature end | vreg temperature coefficient |

The trim plateau printed by the bench is the set of codes whose vreg lies in
the window. It is not a trim search, which the logic makes.

### Detector noise

The detector's input-referred noise is measured at the corner and placed on
the model's sampling instant, so it is part of `dj_pp_ps`, `bw_mhz` and every
relock. The `frozen` deck is the `noise` bench's detector copy held in its
integration phase (`doc/noise.md`), with both inputs at the level where `fb`
crosses `fbb` in the `tspc` run. A StrongARM decides on the input difference
integrated over its integration time T, so we read the input-referred density
at 1/(2T) over a bandwidth of 1/(2T). T runs from the `ref` edge until the
mean of the latch nodes has fallen by 0.4 V, as the median over the fine pass
of `detector_fine`, where `fb` stays within 6 ps of the flip. The rms voltage
over the slope of `fb − fbb` at its crossing in the `tspc` run gives the noise
in seconds. `bbpd_model` adds a new normal draw of that rms to every sampling
instant, from the fixed seed 1.

The `.noise` sweep runs to 1 THz, because T is under 50 ps at ff and 1/(2T)
then lies above 10 GHz. The `noise` bench's own detector figure at tt differs
from this one, because it takes T and the slope from other edges (a detector
transient with `fb` leading by 20 ps, and the tank run). The bench prints the
density, the rms voltage and the time:

| Figure | Meaning |
|---|---|
| `detector_noise_nv_rthz` | input-referred density at 1/(2T), nV/√Hz |
| `detector_noise_mv` | rms over 1/(2T), mV |
| `detector_noise_fs` | the same at the slope of `fb − fbb`, fs rms, the model's `bbpd_noise_ps` |

### Model runs

- Limit cycle (`tb_model_loop`): `pecsamp_ctrl_loop` at the fitted band,
  preset and trim code, 3000 reference cycles from two starting phases. The
  figure `dj_pp_ps` is the largest peak-to-peak phase error at the detector
  (fb after ref, less the detector's offset), judged from 3 µs after the
  shift to the tracking gear, with the detector's noise on.
- Jitter transfer (`tb_model_loop`): the reference carries a 1 ps sinusoidal
  phase modulation at 0.5, 1, 1.43, 2, 2.86 and 4 MHz. The transfer is
  the tone of the `fb` phase over the tone of the `ref` phase over whole
  modulation periods, and `bw_mhz` is where its magnitude falls through
  −3 dB.
- Relock and cold start (`tb_model_ctrl`): `pecsamp_ctrl` cold-starts the
  model, and the DCO then steps through a schedule that the bench writes
  (`relock_schedule.txt`, one DCO step and one reference phase step a line).
  Sixteen relocks are judged, eight up and eight down, and each starts from
  exactly 1%. With the i-th of them the reference moves by (7i mod 16)/16 of a
  period, so the start phases of each direction lie T/8 apart and cover the
  period. The state that each direction ends at moves in eighths of a band
  spacing over its eight relocks (the fitted band against the one above,
  `relock_band_spacing_pct`), so the band search lands at every position
  between two bands to within an eighth, both ends of its residual among
  them. Before each judged
  relock a setup step, which is not judged, places its start, and a last one
  returns the DCO to its nominal rate for the temperature step.
  `lock_time_us` is the slowest judged relock from its step until the phase
  error stays within ±10 ps. The bench prints every relock with its start
  phase, the fine code that acquisition starts from and the time in each
  sequencer state, and the stages of the slowest as figures. A setup step that
  never settles voids `lock_time_us`. `cold_start_us` runs from the reset
  release.
- Temperature step (`tb_model_ctrl`, the same run): after the last relock
  the die steps to the other end of the temperature range, as described
  below.

A bang-bang loop has no single bandwidth. Its gain falls as the phase
wander at the detector grows, so the transfer depends on the modulation
amplitude. We use 1 ps, which is about the loop's own wander, where the
architecture sets the bandwidth.

### Figures

| Figure | Meaning |
|---|---|
| `dj_pp_ps` | limit-cycle jitter in the tracking gear, peak to peak, model |
| `bw_mhz` | tracking-gear jitter transfer −3 dB point at 1 ps modulation, model |
| `lock_time_us` | slowest relock from ±1% to within 10 ps, band search included, model |
| `lock_time_up_us`, `lock_time_down_us` | the same for the steps that make the DCO fast or slow |
| `lock_stage_*_us` | time in each sequencer state of the slowest relock (`detect` is tracking before the loss is seen) |
| `relock_band_spacing_pct` | relative step between the fitted band and the one above, over which the relocks' end states move |
| `relock_preset_low`, `relock_preset_high` | lowest and highest fine code that a judged relock's acquisition started from |
| `cold_start_us` | reset release to within 10 ps, model |
| `vreg_tc_mv_per_c`, `ring_tc_ppm_per_c` | fitted temperature coefficients, from the schematic |
| `div_window_other_low_v`, `div_window_other_high_v` | the divide-by-three window at the other temperature end, from the schematic |
| `temperature_other_c`, `temperature_step_c` | the other end, and the step from the corner's temperature to it |
| `temperature_trim_before`, `temperature_trim_after` | trim code at the step and at the end of the run |
| `temperature_retrims` | entries into TRIM after the step |
| `temperature_relock_us` | step to a phase error that stays within 10 ps, model |
| `temperature_relocked` | 1 when the run ends tracking and locked within 10 ps, else 0 with a `# MISS` line |
| `temperature_fit_cpu_s` | CPU time of the two runs at the other end |
| `block_cpu_s`, `cpu_s` | CPU time of the block runs and of the whole bench |
| others | the fitted block figures, from the schematic |

### Limits of the fit

- The detector run resolves its flip point to 1 ps, so a hysteresis below
  that reads as zero, and the metastable window is set to the 0.2 ps that the
  detector is designed to resolve rather than measured.
- The detector's noise is an estimate from a frozen bias point, because
  ngspice's devices are silent in transient. The model draws it white, one
  value an edge.
- The window ramp runs upwards, so its lower edge is where the ring acquires
  lock and its upper edge where it loses it.
- The temperature coefficients are straight lines through two temperatures,
  the corner's and the other end, so the model is exact only at those two.

### Bench and simulator facts

- A band law from bands 0 and 31 alone put 2.4 GHz two bands too high at tt,
  and one through band 16 as well was still two or more bands out at ss. The
  bench therefore reads the band nearest its estimate and both neighbours,
  and three more bands when none of them reaches 2.4 GHz inside the fine bank.
- The detector runs use a 5 ps maximum step. At 20 ps the StrongARM's
  regeneration is integrated too coarsely, the flip point moves by several
  picoseconds and a fine pass around the coarse result misses the flip, and a
  `reltol` of 1e-4 does not bring it back.
- The dither units are read from a run of their own that starts at their
  code. Switched on in the middle of a fine-code run, two units read about
  twice the fine step, because so small a change is lost in the tank's
  settling after the line edges.
- The relock run's earlier form stepped the reference by a further T/16 from
  where the loop stood at every relock, so every relock started from the same
  phase error. The schedule above replaces it.

## Agreement with the transistor loop

The row `model_agreement` compares the model with the transistors on the
loop's response to a phase step. The transistor side is the `loop` bench's
in-lock run, with every analog block as transistors and `pecsamp_ctrl_loop`
in Icarus under `d_cosim`. It is placed at 200 ns, once the regulator has
settled from the ring's start, and its `d_cosim` holds the logic's outputs
10 ps rather than its default 1 ns, so that the bank moves when the model's
does (`doc/notes/loop-agreement-latency.md`). There
fb starts 30 ps late of the detector's balance point, and after 10 reference
edges a reference step of 30 ps puts it about 30 ps early. Right after that
run, the same bench calls `benches/agreement.py`, which runs
`model/tb_model_agreement.sv` in Icarus around `pecsamp_model` with the same
logic and the same `PRESET`.

The model runs with the parameter file that the `model` bench's own block
fits give at the corner, which the `loop` bench makes in the same run (benches
share no results). Only these come from the transistor run:
- the band and the preset code, and the DCO's frequency at that code, which
  the model's DCO is scaled to (`dco.step`) 100 ns before the fb period is
  read for the placement, so that the ring's lock phase has settled;
- the first error of each half. The first placed reference edge comes that
  error ahead of an fb edge, past the model detector's balance point. The
  reference step is then corrected by a second run so that the model passes
  through the transistor error at the edge after the first stepped edge. The
  first stepped edge is left out, because the code that the limit cycle left
  before it still acts for half a cycle and differs between the runs.

The trim code is the centre of the model's own plateau.

### Lock phase of the ring

The ring's lock phase follows its detuning, so its edges fall behind the
DCO's phase when the DCO speeds up. The model's ring carries this as a lag
of `div_lag_ps_per_mhz` for every MHz that the DCO runs above the centre of
its window, reached with the time constant `div_lag_tau_ns`
(`model/div3_model.sv`). Both are fitted at the corner by
`benches/fb_response.py` on the whole analog top at the band, preset and
trim code of the fits. One run steps the fine bank by 8 units at 106 ns
and a second run holds it, both on the whole analog top from its own start,
about 0.8 CPU s a ns each. The lead of each tank, `d3` and `fb` edge of the
stepped run over the held run's is the step's own effect, with the start-up
of tank, ring and regulator taken out, so the step need not wait for the
regulator to settle. The ideal lead is the tank's at the same
instant, and a first-order lag fitted to the `d3` edges gives both figures.
`d3` is used because the model's `d3` edges fall on the DCO's phase and its
dividers add fixed delays. `fb` reads 0.3 to 0.4 ps more than `d3`, the lead
gained over the delay from `d3` to `fb`.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| `fb_step_khz` | 1514.9 | 1514.7 | 1432.3 | the DCO's settled step, from the tank |
| `fb_tank_lag_ps` | 0.13 | 0.13 | 0.16 | the tank's lead short of its settled slope |
| `fb_lag_ps` | 0.62 | 0.77 | 0.57 | `d3` behind the DCO's phase once settled |
| `fb_lag_tau_ns` | 2.12 | 2.66 | 2.28 | time constant of that lag |
| `fb_lag_ps_per_mhz` | 0.411 | 0.511 | 0.400 | lag a MHz, `div_lag_ps_per_mhz` |
| `fb_response_cpu_s` | 321.3 | 308.2 | 277.1 | both runs |

The figures come from the block fits of the loop bench in the CI run of
commit 2667bea (schematic). On the cells of an earlier run, fb read 0.71 to 0.80 ps
behind the DCO's phase after a step at 106 ns and 0.76 to 0.85 ps after one
at 206 ns, and the later step gave 0.389 ps a MHz and 2.28 ns. Until the
model's parameter reader knows the two names, `benches/agreement.py` takes
them out of the file and hands them to the testbench as plusargs, and it
stops with an error when the file lacks them.

### Figure

The transistor DCO still drifts after its frequency was read, so the model's
frequency is then moved, up to six times, until the common drift of its record matches
the transistor record's. The common drift of a record is the mean of its two
halves' approach slopes: the least-squares slope from the second edge of a
half to the first edge past the balance point. The halves walk in opposite
directions, so the loop's correction cancels in the mean. A drift of a
fraction of a picosecond an edge moves every later decision of a bang-bang
loop, so without this step the figure would turn on the drift more than on
the model. The transistor errors are taken against the
in-lock run's own decision boundary, and the model's against its detector's
offset, so that both records turn at the same place.

Each record's common drift is then taken out of each half, counted from the
half's first compared edge, and the records are compared edge by edge:

    half_pct = 100 · rms(model − transistor) / rms(transistor)

over the ten edges of the late half and the nine compared edges of the early
half. `agreement_pct` is the worse half, at most 20% at tt, ss and ff. An
extra cycle of latency after the step shows in one half only and would be
diluted by a figure over both.

| Figure | Meaning |
|---|---|
| `agreement_late_pct`, `agreement_early_pct` | figure of each half |
| `agreement_pct` | the worse half, the row's figure |
| `inlock_drift_ps`, `model_drift_ps` | common drift of each record, ps an edge |
| `model_f_preset_ghz` | the model's DCO at the preset once its drift matches |
| `model_placement_miss_ps` | the model's error less the transistor's at the edge after the first stepped edge |
| `model_trim_code` | the model's trim code |
| `agreement_cpu_s` | CPU time of the model runs |

The comparison stops the bench with an error, as a failed simulation does,
when the model bench does not compile or run, when its log is missing,
garbled or short, when the parameter file has no lock-phase figures, when a
model reference edge has no fb edge, when the model's first error misses the
transistor run's by more than 0.1 ps, or when a transistor half moves by less
than 0.5 ps. A transistor loop that corrects the wrong way still gets a
figure, because the lock rows judge the loop and this row judges only the
model.

### Checks

`tests/test_agreement.py` checks the figure on records with known answers (a
constant offset, twice, three quarters and minus the transistor record, each
half alone, a common drift taken out, the step edge left out, a walk one edge
late), on missing or garbled logs and records, a parameter file without the
lock-phase figures and a bench that does not compile, and runs the model on a
recorded tt in-lock run (`tests/cases/agreement_tt_record.txt` with the
fitted parameters of the same run, `tests/cases/agreement_tt_params.txt`).
The fitted model must read within 20% there, and more than 1 point worse
with the ring held at a fixed phase. `tests/test_fb_response.py` checks the
lag fit on edges with known answers (a lag, twice and minus that lag, a
slower ring, a ring without lag, a ring delay) and on runs that differ before
the step, slip, end at the step or lack edges, and missing or garbled wave
files.

`make loop-agreement-alterations` runs the model on that recorded run once as
fitted and once with each of three alterations, each made on a copy of the
parameter file or through a plusarg of the testbench: the fine and dither
steps 1.25 times as large, both reversed, and one more cycle between the
detector and the logic (`+extra_latency=1`, which the row leaves at 0). The
target fails unless the fitted model reads within 20% and every alteration
over it. The recorded run is the in-lock run of the tt bench run below,
with the parameter file of its own block fits:

| Model | `agreement_late_pct` | `agreement_early_pct` | `agreement_pct` |
|---|---|---|---|
| as fitted | 2.7 | 3.0 | 3.0 |
| fine and dither steps × 1.25 | 24.9 | 37.1 | 37.1 |
| fine and dither steps reversed | 269.3 | 362.4 | 362.4 |
| one more cycle of latency | 22.6 | 45.4 | 45.4 |

The fitted model with the ring held at a fixed phase (`div_lag_ps_per_mhz`
0) reads 5.1% on the same record.

In the bench run itself (`signoff sim signoff/pecsamp.toml loop --corner tt`,
schematic, in-lock run placed at 200 ns) the figure was 2.9% (late half
2.7%, early half 2.9%), with common drifts of 0.321 ps an edge in both
records and the model's DCO at 2.399775 GHz against 2.399606 GHz read from
the transistor `fb` before the placement. The model set the transistors'
code at every edge. At ss the same bench gave no figure, because its ring
left the divide-by-three lock at about 100 ns, before the placement (fb
periods of 12.5 ns from 110 ns on, trim code 41). At ff it read 5.5% (late
half 5.5%, early half 2.2%).
The earlier figure, the difference of the two halves' slopes, could not see
latency at all.

## Results

The figures below come from the `model` bench in the CI run of commit
2667bea (`signoff run signoff/pecsamp.toml`), on the schematic of every
block. The loop figures come from the model fitted to the block runs, the
others from the schematic. The row figures (`dj_pp_ps`, `bw_mhz` and
`lock_time_us`) stand in the README's results table and are not repeated
here.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fine step, settled (`fine_step_khz`) | 194.2 kHz | 194.5 kHz | 180.7 kHz |
| Dither step (`dither_step_khz`) | 188.8 kHz | 194.6 kHz | 182.5 kHz |
| Band and fine preset of the loop runs | 18, 47 | 26, 117 | 7, 50 |
| Trim codes whose vreg lies in the divide-by-three window | 25 to 45 | 30 to 51 | 20 to 38 |
| Detector offset, hysteresis | 36.0 ps, below 1 ps | 50.5 ps, below 1 ps | 27.2 ps, below 1 ps |
| Detector integration time, slope of `fb − fbb` | 65.2 ps, 40.0 V/ns | 96.0 ps, 27.4 V/ns | 46.5 ps, 55.7 V/ns |
| Detector noise, density, rms, in time (`detector_noise_fs`) | 45.7 nV/√Hz, 4.00 mV, 100.0 fs | 57.6 nV/√Hz, 4.16 mV, 151.9 fs | 28.4 nV/√Hz, 2.94 mV, 52.8 fs |
| Band spacing of the relocks | 0.550% | 0.955% | 0.470% |
| Fine codes that the judged relocks acquired from | 32 to 94 | 16 to 94 | 40 to 94 |
| Slowest relock: loss seen, band search, release, acquisition to 10 ps | 0.09, 8.05, 0.04, 6.72 µs | 0.26, 8.05, 0.04, 7.96 µs | 0.28, 8.05, 0.04, 7.36 µs |
| `cold_start_us` | 142.4 µs | 189.4 µs | 163.8 µs |
| CPU time of the bench | 395 s | 399 s | 504 s |

The judged relocks took 12.2 to 16.3 µs over the three corners. Their band
search takes a fixed 8.05 µs, and the acquisition (3.8 to 8.0 µs) and the
loss detection (0.08 to 0.45 µs) depend on the start phase more than on the
fine code that the search left. Those codes lay up to 32 and 30 codes below
and above the bank's centre of 64 at tt, 48 and 30 at ss and 24 and 30 at
ff, against half a band spacing of 34, 59 and 31 codes.

Every cold start includes the sequencer's 40 µs wait for `vref`
(POWER.power_wait, 4000 cycles) and trim pass 1 (64.7 µs). The model's bias
is ready 50 ns after `en`, but the sequencer waits the whole time. At ss and
ff the ring's window at the preset band lies away from 2.4 GHz, so the
sequencer walks the band and re-centres the trim (47.6 and 22.3 µs) before
its band search.

In the CI run the bench took 395 to 504 CPU s a corner. The block runs are
335 to 442 s of it, with the fine-step run of the analog top for the ring's
lag; the DCO runs carry the whole fine bank, and each fine code needs its
own operating point. At ss the law from three bands was two bands out and
the bench read three more (`dco_bands_further`). The model runs take 43 to
47 s, most of it the relock run of 16 judged relocks and 16 setup steps.

The planted fine-unit fault (`tests/faults/fine_unit_double.patch`, both
varactors of the fine unit at twice their width) is caught in CI by the `dco`
bench's `dco_fine_step`. It also moves the model's rows. `make fault-model`
runs this bench at tt on a patched copy of the project. In that run
(`signoff sim signoff/pecsamp.toml model --corner tt` on the patched copy,
schematic and model) the fitted fine step is 380.7 kHz, `dj_pp_ps` 2.117 ps,
`lock_time_us` 15.14 µs and `bw_mhz` 2.574 MHz, outside the stretch row's 0.5
to 2 MHz. The unpatched figures are in the table above and in the README's
results table.

## Temperature step

The ring is trimmed at whatever temperature the die has at cold start, and
both its speed and vreg then move as the die warms or cools. The sequencer
must trim again when the ring leaves its window, because a relock keeps the
trim. We check this at each corner by fitting the two temperature
coefficients from the schematic and stepping the model around
`pecsamp_ctrl` across the temperature range.

The other end is whichever of −40 °C and 125 °C lies farther from the
corner's temperature: 125 °C at tt (a step of 98 degrees), −40 °C at ss and
125 °C at ff (165 degrees each). The bench runs two decks there:
- `regulator_125` or `regulator_m40` gives vreg at the trim code, and the
  change a degree is `vreg_tc_mv_per_c`. The model moves every code by the
  same amount.
- `window_125` or `window_m40` gives the divide-by-three window at the other
  end. If its centre lies dv above the corner's, the ring at fixed vreg is
  slower by the factor 1 + `ring_slope` · dv, and the change a degree is
  `ring_tc_ppm_per_c`.

We take the ring's coefficient from its lock window and not from its
free-running rate, because the two do not move together. The free-running
deck, run at 125 °C at tt while this check was built, had the ring faster at
the plateau centre than at 27 °C, while the window moved up. The bench checks
in each log that ngspice ran the analysis at the temperature that was set.

The step follows the last relock of the relock run, so it needs no cold start
of its own, and the last relock is judged only up to the step. At a falling
reference edge `temp_step` jumps to the whole span, and vreg and the ring see
the change at once, which is harder on the loop than any real drift. The bench then watches 2000 reference cycles, waits up to
20000 cycles for tracking in lock and holds 300 more. The case is met when the
record ends in TRACK with `lock` and the tracking gear, the phase error stays
within 10 ps, and no wait ran out. A case that fails prints a `# MISS` line and
`temperature_relocked = 0`, and the bench goes on.

The figures below come from the `model` bench in the CI run of commit
2667bea (`signoff run signoff/pecsamp.toml`). The coefficients and windows are
from the schematic, and the trim codes and the step from the model fitted to
it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Corner, other end | 27 °C, 125 °C | 125 °C, −40 °C | −40 °C, 125 °C |
| Divide-by-three window at the corner | 1.095 to 1.254 V | 1.217 to 1.391 V | 1.003 to 1.137 V |
| The same at the other end | 1.096 to 1.267 V | 1.230 to 1.351 V | 1.017 to 1.157 V |
| vreg at the trim code, corner and other end | 1.1752, 1.2191 V (code 35) | 1.2994, 1.2354 V (code 40) | 1.0712, 1.1559 V (code 29) |
| `vreg_tc_mv_per_c` | 0.449 | 0.388 | 0.514 |
| `ring_tc_ppm_per_c` | −126 | −113 | −275 |
| Codes that lock in the model, corner and other end | 25 to 45, 19 to 40 | 30 to 51, 37 to 58 | 20 to 38, 10 to 29 |
| `temperature_trim_before`, `temperature_trim_after` | 35, 35 | 40, 40 | 29, 29 |
| `temperature_retrims` | 0 | 0 | 0 |
| `temperature_relock_us` | 13.24 | 14.40 | none |
| `temperature_relocked` | 1 | 1 | 0 |
| CPU of the two decks (`temperature_fit_cpu_s`) | 17.2 s | 19.0 s | 15.3 s |
| CPU of the step | about 0.9 s | about 0.9 s | about 0.9 s |

vreg moves by 44 to 85 mV over the step. At tt and ss the trim that the
cold start found stays inside the model's plateau at the other end, the
loop never leaves tracking, and the phase error is back within 10 ps 13.2
and 14.4 µs after the step. At ff vreg at code 29 rises to 1.1559 V at
125 °C, 1.1 mV below the window's upper edge, so code 29 is the last code of
the model's plateau there and the ring holds lock at the edge of its window.
Its fitted lag of 0.40 ps/MHz then moves its lock phase by about −178 ps at
once. The tracking gear takes this up with overshoot (phase error −171,
+127 and −75 ps at 1, 12 and 22 µs after the step), and the record ends 23 µs
after the step still 75 ps off, so `model_temperature_relock` is missed at ff
(`signoff/pending`). With the `div3` and `tspc_div4` cells of commit c3e8bcf
the fitted plateau at 125 °C ended at code 28, the ring left its window, and
the sequencer retrimmed to code 19 and relocked 126 µs after the step
(`signoff sim signoff/pecsamp.toml model --corner ff` on those cells). A
large phase step in the tracking gear is not mended yet. The logic bench's
`temperature` case exercises the retrim, with the ring slowed by hand at the
model's tt defaults.

Note the limits of this check:
- Only one direction is run at each corner, from the corner's temperature
  to the farther end.
- The window's edges move by different amounts, at tt and ss in opposite
  directions, and the model moves both with the centre.
- The ramp at the other end starts nearer the window than the corner's own
  ramp, and the edge where the ring acquires lock moves by a few millivolts
  with the ramp's start, which moves `ring_tc_ppm_per_c` by some tens of
  ppm/°C.
- Outside its window the model's ring runs free at a rate scaled by the same
  coefficient, which does not hold on transistors. It matters only for the
  counts that a trim search takes off the plateau.
- The DCO has no temperature law in the model, so the fine loop sees no drift
  of the tank.
