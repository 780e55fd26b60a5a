# Logic

The logic runs on the falling edge of the 100 MHz reference, half a cycle
after the detector samples `fb`, so each decision reaches the DCO with a loop
latency of half a reference cycle. `rtl/` holds the modules that act in the
closed loop today. The sequencer, the searches, the phase counter and the
register block are not written yet, and stand in `signoff/pending`.

## Modules in the loop

| Module | Function |
|---|---|
| `pi_filter` | proportional-integral filter on the bang-bang decision, acquisition gear Kp = 8 and Ki = 1/4, intermediate gear Kp = 1 and Ki = 1/32, tracking gear Kp = 1/16 and Ki = 1/1024 (fine steps), integral clamped to the bank and preset from the block runs |
| `sdm` | first-order sigma-delta of the fractional code onto the two dither units |
| `therm` | 7-bit integer code to the 128-unit thermometer |
| `span_mean` | mean effective code over whole limit-cycle periods of a lock window, which the integral restarts from at each shift |
| `lock_detect` | detector balance over 64-cycle windows; two balanced windows whose means agree end acquisition, and one clean window of the intermediate gear starts tracking |
| `pecsamp_ctrl_loop` | the closed-loop top of these modules, driven through `d_cosim` in the loop decks |

The intermediate gear was added after the loop runs, because the tracking
gear holds only 1/16 step of frequency error at the handover (see
`doc/design_review.rst`, gear shift). Tracking starts 91 or more cycles after
acquisition ends (cycle model of the logic in Icarus).

The lock detector of the loop runs on detector balance alone. The plan's
phase condition (unwrapped phase within ±1 count) needs the phase counter,
which comes with it.

## Rules for the modules to come

These rules come from the plan's reviews and bind the modules when they are
written.

- `seq` reruns the trim search before the band search when a relock fails or
  the counts show the divider unlocked, because a trim found at one
  temperature end can leave the ring out of lock at the other (review case
  R1).
- After trim pass 1, `seq` steps the band towards 2.4 GHz in steps of under
  3% of the rate and re-centres the trim after each, before the local band
  search, so the search never counts through a ring that has left its lock
  range (R2).
- The feedback dividers are released on a reference edge before
  acquisition, and the averaged integral is loaded at the gear shift (R3).
- A plateau of fewer than three codes, or one that touches code 0 or 63, is
  TRIM_FAIL. A plateau needs `fb` toggling at the DCO's rate over 24, read
  from the 6-bit Gray count and the Johnson state (findings 5 and 6).
