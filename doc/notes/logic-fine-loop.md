# Fine-control loop logic

The fine-control loop turns each bang-bang decision into a new fine code for
the DCO. It runs on the falling edge of the reference, so a decision taken on
the rising edge reaches the bank half a cycle later. `pecsamp_ctrl_loop` holds
the loop on its own, for the behavioural closed loop and for the later
`pecsamp_ctrl`. The sequencer, the trim and band searches, the phase counter
and the register block are not part of it.

| Module | Function |
|---|---|
| `pi_filter` | integral and proportional paths, split of the code between thermometer and dither |
| `sdm` | first-order sigma-delta of the sub-step remainder onto `dith[1:0]` |
| `therm` | 7-bit code to `fine[127:0]`, `fine[k]` = 1 for k < code |
| `span_mean` | mean effective code over a lock window's span, alone and averaged with the window before |
| `lock_detect` | balance of the detector over 64-cycle windows, lock flag and the three gears |
| `pecsamp_ctrl_loop` | top level with reset synchronizer and registered bank outputs |

## Filter

A late decision (`bbpd` = 0) raises the code and an early one lowers it.
The integral is kept in fixed point with 12 fractional bits and clamped to 1
to 128 fine steps. The sum of integral and proportional term is never clamped.

| Gear | Kp | Ki | Proportional term goes to |
|---|---|---|---|
| acquisition | 8 | 1/4 | thermometer |
| intermediate | 1 | 1/32 | thermometer |
| tracking (`gear` = 1) | 1/16 | 1/1024 | sigma-delta |

The port `gear` is 1 in tracking only. The gear state inside the loop has
three values (0 acquisition, 1 intermediate, 2 tracking).

The DCO sees the number of `fine` lines high plus the number of `dith` lines
high. The thermometer holds a base that follows the integral with hysteresis,
so that integral minus base stays between 1/4 and 7/4 of a step. The
sigma-delta carries that remainder plus the fractional proportional term,
which keeps its input between 3/16 and 29/16, inside the two units' range.
The integer terms of the other two gears would push it out of that range, so
they are added to the thermometer. The mean effective code then equals
integral plus proportional term in every gear. The exception is the base plus
the integer term running past 0 or 127 near the ends of the bank. In tracking the thermometer moves only after the
integral has drifted by half a step or more. The 7-bit code never raises
`fine[127]`, so that unit stays off and only adds a fixed capacitance.

While `load` is asserted the integral is held at the preset code, the base at
one below it and the dither at one unit, so the effective code equals the
preset exactly.

## Lock and gear shifts

The lock detector counts early decisions over windows of 64 cycles. A window
is balanced when the count is 32 ± 3 and no run of equal decisions is longer
than 4. The steady acquisition limit cycle has runs of 2 to 4. A phase
transient gives a longer run, and such a window would bias the mean that the
next gear starts from. Lock is re-judged at every window end until the gear
leaves acquisition, then held. Loss of lock needs the phase count and comes
with the phase counter.

A reference phase step can also fall inside a window without a long run. The
gear therefore leaves acquisition only after two balanced windows in a row
whose span means differ by 1/8 step or less. The intermediate gear starts from
their average, restarts the window count, runs one window, and hands tracking
the span mean of that window alone. The sequence and its reasons are in
`logic-gear-shift.md`.

The span mean is the mean effective code between the first and the last
early-to-late flip of the detector in a window. The phase has just crossed
zero at both ends, so the mean is the code that holds the frequency to within
about Kp/N steps, where N is the span in cycles (50 to 63). The division takes
26 cycles, and each shift waits for it.

## Ports of pecsamp_ctrl_loop

| Port | Dir | Description |
|---|---|---|
| `clk` | in | inverted reference |
| `rst_n` | in | asynchronous reset, released through two flops, loads the preset |
| `bbpd` | in | 1 when `fb` leads `ref`, taken half a cycle after the decision |
| `fine[127:0]` | out | thermometer lines, registered |
| `dith[1:0]` | out | dither units, registered, `dith[0]` fills first |
| `lock` | out | balanced window found |
| `gear` | out | 1 in the tracking gear, 0 in acquisition and the intermediate gear |
| `PRESET` | parameter | fine code at reset, 1 to 128 (`iverilog -P pecsamp_ctrl_loop.PRESET=`) |

## Tests

`make logic-test` runs `rtl/tb/tb_logic.sv` and `make logic-reset` runs
`rtl/tb/tb_reset.sv` in Icarus. Both print `N passed, N failed` last and exit
with status 1 on a failure.

| Check | Known answer |
|---|---|
| thermometer | every code 0 to 127, line by line |
| sigma-delta | sum of units over 1024 cycles within one count of 1024 × input, for six inputs from 0 to 2 − 2⁻¹² |
| clamp | integral holds at 128 and at 1, thermometer saturates, the proportional term still acts |
| split | code + remainder equals integral + proportional term on every cycle in every gear |
| thermometer in tracking | no change over 2000 cycles of balanced decisions |
| span mean | exact average of two windows and exact mean of the last over whole periods for spans of 8, 7 and 9 cycles, ready within 30 cycles, `agree` for windows 0 and 1/8 step apart and not for 1/8 + 2⁻¹² or 1/2, a restart drops the span so far and ignores the two decisions after it while the last result stays ready |
| gains | integral steps of exactly 1/4, 1/32 and 1/1024 in the three gears, both signs, restart from the given mean at each shift, the intermediate gear's ±1 on the thermometer with the dither left the remainder |
| lock | balanced window locks at cycle 63, intermediate gear at 128 after the second, tracking at 193, and at 154 and 245 when each shift waits for a 26-cycle division, a spoilt window between balanced ones delays the shift to 256, disagreeing means never shift, runs of 4 lock and track, a run of 5 spoils its window, a run of 5 inside the intermediate span delays tracking by a window and a run before the span opens does not, 36 of 64 is unbalanced, a stuck detector never locks, lock and gear hold in tracking |
| closed loop on a cycle model | tracking before cycle 400 and phase within 1.5 ps over cycles 700 to 800, for 4.5, −6 and 0.3 steps of frequency error |
| DCO code and handover | presets 1, 2, 64, 65, 127 and 128, four lock codes across a step (21 steps inside the bank for the end presets), each with and without a 20 ps step at cycle 80: mean of bank plus dither lines high within 1/64 step of integral plus proportional term over acquisition, the intermediate gear, the 256 cycles after the shift to tracking and 256 cycles from 600 after it, integral handed to the intermediate gear within 3/16 step of the lock code and to tracking within 1/16, intermediate gear for exactly 91 cycles, phase within 10 ps from the shift to tracking on |
| reset | no unknown output from the first edge in reset with `bbpd` unknown, effective code equal to the preset, then 400 cycles of random decisions with no unknown output |

Mutations of the Ki, Kp, sign, run limit and dither order were each caught by
at least one check when the tests were written.
