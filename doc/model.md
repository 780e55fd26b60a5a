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
| `tspc_model` | `tspc` | Johnson state `{ph1, ph0}` steps 00, 01, 11, 10 on each `d3` rise, and `fb` toggles when `ph0` rises. `div_reset` clears both at once |
| `bbpd_model` | `bbpd` | samples `fb` at `offset` after the `ref` rise, moved by half the hysteresis towards the previous decision, and drives `bbpd_out` `delay` later. Inside the metastable window the decision is drawn from a seeded generator |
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
| `tspc_div4_delay_ps` | `tspc.div4_delay` | ps | 93 | fitted | `d3` rise to `ph` |
| `tspc_div2_delay_ps` | `tspc.div2_delay` | ps | 213 | fitted | `ph0` rise to `fb` |
| `bbpd_offset_ps` | `bbpd.offset` | ps | 36.0 | fitted | `fb` after `ref` at the balance point |
| `bbpd_hysteresis_ps` | `bbpd.hysteresis` | ps | 0 | fitted | flip point after a 1 less the one after a 0 |
| `bbpd_window_ps` | `bbpd.window` | ps | 0.2 | fitted | full width of the random decision |
| `bbpd_delay_ps` | `bbpd.delay` | ps | 446 | fitted | `ref` rise to a settled `bbpd_out` |
| `bbpd_noise_ps` | `bbpd.noise` | ps rms | 0 | knob | seeded noise on the sampling instant |
| `bbpd_seed` | `bbpd.random_state` | | 1 | knob | seed of the detector's generator |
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
| `tspc` | `tspc_div4` and `tspc_div2` clocked at 800 MHz through 200 Ω, loaded by the detector and logic inputs | `d3` to `ph` and `ph0` to `fb` delays |
| `dco_ends` | bias, tank, banks, coil, output buffer on 150 fF, injection buffer and ring, bands 0, 16 and 31 at 64 fine units | band law |
| `dco_fine_low` | the same at the band nearest 2.4 GHz by that law, 32 fine units from the operating point, then 96 | fine step from the settled rail, share of a step that arrives at once |
| `dco_fine_high`, `dco_dither` | the same, 96 fine units from the operating point, then the two neighbouring bands, and 96 units with both dither units from their own operating point | dither step, band law near lock, band and preset of the loop runs |
| `dco_bands_further` | run only when none of the three bands reaches 2.4 GHz within the fine bank, three more bands in that direction | band law near lock |
| `detector_coarse`, `detector_fine` | StrongARM with `ref` from an `inv_2` and `fb`, `fbb` from 35 ps edges through 200 Ω, one skew a cycle, 12 ps apart, then 1 ps up and down through the flip | offset, hysteresis, slowest settling |
| `window_125`, `window_m40` | the `window` deck at the other temperature end, the ramp from 60 mV below the corner's window to 120 mV above it when warmer, 100 mV and 60 mV when cooler | ring temperature coefficient |
| `regulator_125`, `regulator_m40` | the `regulator` deck at the other temperature end | vreg temperature coefficient |

The trim plateau printed by the bench is the set of codes whose vreg lies in
the window. It is not a trim search, which the logic makes.

### Model runs

- Limit cycle (`tb_model_loop`): `pecsamp_ctrl_loop` at the fitted band,
  preset and trim code, 3000 reference cycles from two starting phases. The
  figure `dj_pp_ps` is the largest peak-to-peak phase error at the detector
  (fb after ref, less the detector's offset), judged from 3 µs after the
  shift to the tracking gear.
- Jitter transfer (`tb_model_loop`): the reference carries a 1 ps sinusoidal
  phase modulation at 0.5, 1, 1.43, 2, 2.86 and 4 MHz. The transfer is
  the tone of the `fb` phase over the tone of the `ref` phase over whole
  modulation periods, and `bw_mhz` is where its magnitude falls through
  −3 dB.
- Relock and cold start (`tb_model_ctrl`): `pecsamp_ctrl` cold-starts the
  model, then the DCO is stepped +1%, back, −1% and back, four times over. Each
  step also moves the reference by a further sixteenth of a period, so the
  starting phases cover the whole period. `lock_time_us` is the slowest time
  from a step until the phase error stays within ±10 ps, and the bench prints
  the time spent in each sequencer state of that relock. `cold_start_us` runs
  from the reset release.
- Temperature step (`tb_model_ctrl`, the same run): after the last relock
  the die steps to the other end of the temperature range, as described
  below.

A bang-bang loop has no single bandwidth. Its gain falls as the phase
wander at the detector grows, so the transfer depends on the modulation
amplitude. We use 1 ps, which is about the loop's own wander that the plan
sets the bandwidth at.

### Figures

| Figure | Meaning |
|---|---|
| `dj_pp_ps` | limit-cycle jitter in the tracking gear, peak to peak, model |
| `bw_mhz` | tracking-gear jitter transfer −3 dB point at 1 ps modulation, model |
| `lock_time_us` | slowest relock from ±1% to within 10 ps, band search included, model |
| `lock_time_up_us`, `lock_time_down_us` | the same for the steps that make the DCO fast or slow |
| `lock_stage_*_us` | time in each sequencer state of the slowest relock (`detect` is tracking before the loss is seen) |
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
- The window ramp runs upwards, so its lower edge is where the ring acquires
  lock and its upper edge where it loses it.
- The temperature coefficients are straight lines through two temperatures,
  the corner's and the other end, so the model is exact only at those two.

## Agreement with the transistor loop

The row `model_agreement` compares the model with the transistors on the
loop's response to a phase step. The transistor side is the `loop` bench's
in-lock run, with every analog block as transistors and `pecsamp_ctrl_loop`
in Icarus under `d_cosim`. There fb starts 30 ps late of the detector's
balance point, and after 10 reference edges a reference step of 30 ps puts it
about 30 ps early. Right after that run, the same bench calls
`benches/agreement.py`, which runs `model/tb_model_agreement.sv` in Icarus
with the same logic and the same `PRESET`.

The model bench is set up from the `loop` bench's own DCO tuning runs at the
same corner, not from the `model` bench's fit:
- `dco_model` runs at `f_preset` at the preset code, with the fine step
  `kfine` and the dither step `kdith`. The tuning run counts a dither unit as
  one code, so the preset code is `PRESET − 1` lines with one dither unit on.
- The ring is locked throughout, and the TSPC dividers keep their default
  delays, which only shift every fb edge by the same amount.
- The detector samples at zero offset, with no hysteresis, window or noise, so
  the model's errors are taken against its balance point just as the
  transistor errors are taken against the StrongARM's.
- The logic leaves reset on two reference pulses while the DCO starts. Once
  the dividers run, the first placed reference edge comes the transistor run's
  first measured error ahead of an fb edge, and the reference steps by the
  same amount at the same edge.

Both records are reduced the same way. The errors are fb after ref at every
reference edge (nearest fb edge, `measure.phase_errors`). In each half of the
run the acquisition gear's proportional kick walks the error back towards the
balance point, and we fit a straight line by least squares to that walk. The
fit runs from the second edge of the half to the first edge whose error has
the other sign. The first interval is left out because the code from before
the start still acts for half of it, and it is used only when the error
crosses at once.

Half the difference of the two slopes is the correction an edge, the loop's
gain in time (Kp · kfine / f · T_ref plus the integral's creep). Their mean is
a frequency offset that drifts both halves alike. On transistors the DCO runs
up to about a fine step off the frequency its tuning run measured, because
the tank still drifts after start-up, and the model cannot know it. So the
row's figure compares the gains:

    agreement_pct = 100 · |gain_model − gain_transistor| / |gain_transistor|

at most 20% at tt, ss and ff. The per-half figures and both offsets are
printed beside it. On straight walks a model with twice the gain reads 100%,
one with half the gain 50%, and one that walks the wrong way 200%. In
`tests/test_agreement.py` the model bench with its DCO gain reversed reads
85% against its own record.

| Figure | Meaning |
|---|---|
| `inlock_slope_late_ps`, `inlock_slope_early_ps` | approach slope of the transistor run in the half that starts late and the one that starts early, ps an edge |
| `model_slope_late_ps`, `model_slope_early_ps` | the same for the model |
| `agreement_late_pct`, `agreement_early_pct` | relative difference of the slopes in each half |
| `inlock_gain_ps`, `model_gain_ps` | correction an edge, half the difference of the slopes |
| `inlock_offset_ps`, `model_offset_ps` | frequency offset, the mean of the slopes, ps an edge |
| `agreement_pct` | relative difference of the gains, the row's figure |
| `agreement_cpu_s` | CPU time of compiling and running the model bench |

The comparison stops the bench with an error, as a failed simulation does,
when the model bench does not compile or run, when its log is missing, garbled
or short, when a model reference edge has no fb edge, when the model's first
error misses the transistor run's by more than 0.1 ps, or when the transistor
error moves by less than 0.01 ps an edge in a half. A transistor loop that
corrects the wrong way still gets a figure, because the lock rows judge the
loop and this row judges only the model.

Note that the model leaves out what the tuning runs do not measure: the part
of a fine step that follows the bank's AC-coupled rail, the tank's drift after
start-up and the detector's metastability. Any of these on transistors shows
up as a difference in slope.

`tests/test_agreement.py` checks the fit and the figure on straight walks
with known slopes (identical records, a model at twice and half the gain, the
wrong sign, unequal halves in both orders, a common offset taken out), a
missing or garbled log, a bench
that does not compile, and the model bench itself, whose walk must match its
proportional kick to within 10%.

In the CI run named in the README the figure was 1.4% at tt, 0.6% at ss and
3.3% at ff (model against the schematic in-lock run). The per-half figures
were up to 9.9%; `doc/loop.md` lists both gains and offsets.

## Results

The `model` bench was run through `signoff sim` at tt, ss and ff on the
schematic of every block as it stood at the end of this round. Every figure
below comes from those runs. The loop figures come from the model fitted to
the block runs, the others from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fine step, settled (`fine_step_khz`) | 188.9 kHz | 182.8 kHz | 194.5 kHz |
| Dither step (`dither_step_khz`) | 191.5 kHz | 184.1 kHz | 197.4 kHz |
| Band and fine preset of the loop runs | 18, 37 | 27, 27 | 6, 89 |
| Trim codes whose vreg lies in the divide-by-three window | 19 to 35 | 27 to 49 | 14 to 25 |
| Detector offset, hysteresis | 36.0 ps, below 1 ps | 50.5 ps, below 1 ps | 27.2 ps, below 1 ps |
| `dj_pp_ps` (row at most 5 ps) | 1.131 ps | 0.928 ps | 1.004 ps |
| `bw_mhz` (stretch row 0.5 to 2 MHz) | 1.445 MHz | 1.367 MHz | 1.411 MHz |
| `lock_time_us` (row at most 20 µs) | 14.80 µs | 14.75 µs | 16.04 µs |
| from +1%, from −1% | 14.76, 14.80 µs | 14.75, 13.78 µs | 16.04, 15.12 µs |
| slowest relock: loss seen, band search, release, acquisition to 10 ps | 0.26, 7.98, 0.04, 6.51 µs | 0.22, 7.98, 0.04, 6.50 µs | 0.23, 7.98, 0.04, 7.78 µs |
| `cold_start_us` | 97.9 µs | 150.3 µs | 108.8 µs |
| CPU time of the bench | 262 s | 316 s | 319 s |

The cold start at ss is longer because the ring's window at the preset band
lies away from 2.4 GHz, so the sequencer walks the band and re-centres the
trim (47.6 µs) before its band search.

The bench costs more than the 4 CPU minutes a corner of the plan. The DCO
runs take 150 to 190 s of it, because every run carries the whole fine bank
and each fine code needs its own operating point. At ss the law from three
bands was two bands out and the bench read three more (`dco_bands_further`).

The planted fine-unit fault (`tests/faults/fine_unit_double.patch`, both
varactors of the fine unit at twice their width) is caught in CI by the `dco`
bench's `dco_fine_step`. It also moves the model's rows. `make fault-model`
runs this bench at tt on a patched copy: the fitted fine step is 355.4 kHz
against 188.9 kHz, `dj_pp_ps` 1.644 against 1.131 ps, `lock_time_us` 13.73
against 14.80 µs, and `bw_mhz` 2.431 MHz, outside the stretch row's 0.5 to
2 MHz.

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

The figures below come from `signoff sim signoff/pecsamp.toml model --corner
tt`, `--corner ss` and `--corner ff`. The coefficients and windows are from the
schematic, and the trim codes and the step from the model fitted to it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Corner, other end | 27 °C, 125 °C | 125 °C, −40 °C | −40 °C, 125 °C |
| Divide-by-three window at the corner | 1.038 to 1.247 V | 1.157 to 1.448 V | 0.956 to 1.103 V |
| The same at the other end | 1.065 to 1.291 V | 1.123 to 1.336 V | 0.990 to 1.169 V |
| vreg at the trim code, corner and other end | 1.1402, 1.1845 V (code 27) | 1.3067, 1.2543 V (code 38) | 1.0278, 1.1275 V (code 19) |
| `vreg_tc_mv_per_c` | 0.452 | 0.318 | 0.604 |
| `ring_tc_ppm_per_c` | −709 | −687 | −859 |
| Codes that lock in the model, corner and other end | 19 to 35, 18 to 35 | 27 to 49, 26 to 46 | 14 to 25, 9 to 22 |
| `temperature_trim_before`, `temperature_trim_after` | 27, 27 | 38, 38 | 19, 19 |
| `temperature_retrims` | 0 | 0 | 0 |
| `temperature_relock_us` | 0.01 | 0.01 | 0.00 |
| `temperature_relocked` | 1 | 1 | 1 |
| CPU of the two decks (`temperature_fit_cpu_s`) | 23.2 s | 34.8 s | 23.2 s |
| CPU of the step, its share of the relock run | 0.8 s | 1.3 s | 1.6 s |

At every corner vreg moves the same way as the window's centre, by 0.7 to 2
times as much, so the trim found at the corner stays inside the window at the
other end and the loop never leaves tracking. The smallest margin is at ff,
where vreg at code 19 lies 42 mV below the upper edge of the 125 °C window on
the schematic, three codes inside the model's plateau. The retrim itself is
therefore not exercised at the corners. It is exercised by the logic bench's
`temperature` case, where the ring is slowed by hand at the model's tt
defaults.

Note the limits of this check:
- Only one direction is run at each corner, from the corner's temperature
  to the farther end.
- The window's upper edge moves 1.6 to 3.3 times as far as its lower edge,
  and the model moves both with the centre.
- The ramp at the other end starts nearer the window than the corner's own
  ramp, and the edge where the ring acquires lock moves by a few millivolts
  with the ramp's start, which moves `ring_tc_ppm_per_c` by some tens of
  ppm/°C.
- Outside its window the model's ring runs free at a rate scaled by the same
  coefficient, which does not hold on transistors. It matters only for the
  counts that a trim search takes off the plateau.
- The DCO has no temperature law in the model, so the fine loop sees no drift
  of the tank.
