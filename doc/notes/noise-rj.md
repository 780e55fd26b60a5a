# Random jitter above the specification's 1.5 ps

Every attempt below is the `noise` bench at tt on the schematic, run with
`signoff sim signoff/pecsamp.toml noise --corner tt`, with the blocks as they
stood in the work tree at the time.

| Attempt | rj_rms_ps | Why |
|---|---|---|
| First complete budget | none | the detector's error and gain did not converge by iteration, and the kicks had drifted off the ISF (`doc/noise.md`, bench facts) |
| Local kick fits, kicks 3 ns apart | 94 | the 20 kicks fell on only six phases, because 3 ns is close to a whole number of sixths of the cycle at 2.37 GHz, so the ISF series was fitted to six points. With a fine step of 27 kHz the loop then settled at 10 ns of detector error, which is no lock |
| Kicks 6.618 cycles apart, detector frozen in its integration phase, `.noise` at 3 points a decade | 2.09 | the fine step on the present tank is 27 kHz, so the tracking gear's bandwidth is 0.16 MHz and the DCO's noise (2.05 ps) is barely suppressed |
| As above with 5 points a decade | 2.47 | as above, with the bias path's notches resolved better (DCO part 2.43 ps, bandwidth 0.15 MHz) |
| Own trim sweep after the regulator was redesigned (the bench as it stands) | 2.14 | trim code 30, fine step 26 kHz, bandwidth 0.16 MHz. DCO part 2.13 ps, regulator part 0.17 ps with the ring's supply sensitivity now measured across the plateau (`doc/noise.md`, bench facts) |

The kick spacing is now a golden-ratio fraction of the cycle, and the fit
fails when the kicks leave more than 60 degrees of the cycle unsampled.

The cause was in the blocks, not in the budget:

- The fine step of 26 kHz with the AC-coupled fine bank held the tracking
  bandwidth at 0.16 MHz, so the DCO's noise was barely suppressed. The fine
  step has since come back to about 172 kHz at band 15 in the `noise` bench
  (`doc/dco.md` describes the bank).
- The bias block's noise, mirrored into the tail, set the DCO's phase noise.
  The tail's gate is now filtered (`noise-tail-sign.md`).

The row has been met since, with the figure in the README's results table.
