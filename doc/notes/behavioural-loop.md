# Behavioural closed loop

`benches/loop/behavioural.sp` closes the fine-control loop around the real RTL
at typical. The logic runs in Icarus through `d_cosim`. The DCO, the dividers
and the detector are behavioural and will be replaced by the transistor
blocks. `make loop-behavioural` compiles the logic with the preset code into
the run folder and runs the deck there.

## Deck

- The DCO and dividers (`benches/loop/dco_behavioural.inc`) integrate the
  frequency deviation `KFINE * (code - CODE0) / 24` as fb cycles on a 1 F node.
  The large `F0 / 24 * time` term stays in the `fb` expression, where it is
  exact in double precision. `fb` and `fbb` are tanh edges of about 35 ps
  placed where the phase crosses whole cycles.
- The effective code is the sum of the 130 bank lines, each through its own
  `dac_bridge` output and a linear transconductance into a 1 Ω node. A single
  behavioural source with 130 terms was slower for the same result.
- `ref` is two 100 MHz pulse trains with 50 ps edges in series, through 50 Ω
  into 50 fF. The first train stops after `STEP_CYCLE` edges and the second
  starts `STEP` later, which gives the phase step.
- The detector samples `fb` on the rising edge of `ref` with a `d_dff` (100 ps
  clock delay). Both event bridges carry 1 ps, so their delays cancel.
- The logic is clocked by the inverted reference (10 ps inverter). Every
  bridge, gate and flip-flop has its delay set.
- `rst_n` is released at 25 ns. Until then the code deviation is not
  integrated, so the lead at release is `LEAD` plus the drift of `F0` against
  24 times the reference over 25 ns.

| Parameter | Typical | Meaning |
|---|---|---|
| `F0` | 2.4e9 | DCO frequency at `CODE0` |
| `KFINE` | 200e3 | frequency step of one fine unit |
| `CODE0` | 64 | preset code, equal to the logic's `PRESET` |
| `LEAD` | 30p | initial lead of `fb` over `ref` |
| `STEP_CYCLE` | 80 | reference edges before the phase step |
| `STEP` | 20p | delay added to `ref` from then on |
| `CYCLES` | 200 | run length in reference cycles |

The run writes `loop_behavioural.txt` in its folder: time with `v(ref)`,
`v(fb)`, `v(gear)`, `v(lock)`, `v(code)` (effective code) and `v(decision)`
(detector output), at 12 digits.

## Timing accuracy

- The open-loop deck `benches/loop/dco_open.sp` holds the code at `CODE0 + 10`.
  Over 1.6 µs every one of 159 `fb` periods was within 1.3 fs of 24/f, and
  every edge within 1.1 fs of n·24/f, read from the written waveform. The mean
  period from two `.meas` crossings 140 periods apart was 0.32 fs short.
- A single period measured with `.meas ... when` was up to 0.33 ps off at
  1.4 µs, while the waveform itself was right to 1 fs. We read edges from the
  written data, not from `.meas`.
- The event bridges fire on the first time point past the threshold. With a
  20 ps maximum step the detector decided wrongly for leads up to 4 ps, so the
  deck adds a repeating breakpoint every 1 ps from 25 ps before to 45 ps after
  each `ref` crossing. With it, no decision disagreed with the sign of the
  measured lead in the 200-cycle run.

## Results at typical

These figures come from the behavioural loop (behavioural DCO, dividers and
detector, RTL logic), runs of 200 and 400 cycles with the parameters above.

| Figure | Value | Run |
|---|---|---|
| first zero crossing of the lead after release (cycle 2) | cycle 9 | 200 cycles |
| acquisition limit cycle, cycles 20 to 77 | −7.4 to +8.1 ps, 15.5 ps peak to peak | 200 cycles |
| lead after the 20 ps step at cycle 80 | 13.6 ps, back in the limit cycle by cycle 82 | 200 cycles |
| acquisition limit cycle, cycles 90 to 129 | 16.4 ps peak to peak | 200 cycles |
| lock | cycle 196 | 200 and 400 cycles |
| gear shift | cycle 223, lead 5.1 ps | 400 cycles |
| tracking, cycles 223 to 399 | lead 3.3 to 10.0 ps, 3.3 ps at cycle 399, not yet settled | 400 cycles |
| mean effective code, cycles 223 to 399 | 64.006 | 400 cycles |
| decisions against the sign of the measured lead | none | 200 and 400 cycles |
| CPU time | 64 s user and 6 s system, 171 k time points | 200 cycles |
| CPU time | 119 s user and 11 s system, 342 k time points | 400 cycles |

The windows ending at cycles 63 and 127 were not balanced, the first because
of the start transient and the second because of the step, both with runs of
five or more. Lock therefore came at the third window, and the gear shifted
after the 26-cycle division. In a noiseless run the tracking gear moves the
phase by only about 0.05 ps a cycle, so the 200-cycle run ends before the
shift. With these windows the whole sequence needs about 400 cycles, and the
tracking phase does not settle within them.
