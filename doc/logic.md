# Logic

`pecsamp_ctrl` starts the PLL, trims the regulator so that the
divide-by-three ring locks to the DCO, picks the coarse band, and then runs the
bang-bang loop on the fine bank. Every register runs on the rising edge of
`clk`, the inverted 100 MHz reference, so a decision taken at the rising
reference edge reaches the bank half a cycle later. `rtl/` holds the modules,
and `rtl/tb/` the testbenches.

| Module | Function |
|---|---|
| `seq` | sequencer: power-up, trim pass 1, band walk, band search, trim pass 2, divider release, acquisition, tracking, relock, retrim and the three failures |
| `phase_count` | 6-bit Gray counter clocked by `fb`, synchronizers for the counter, `fb` and `ph`, unwrapped count of ring edges, phase against the reference |
| `measure` | frequency count over a window after a settling wait, each difference a byte at a time |
| `trim_search` | pass 1 over all 64 codes, pass 2 outward from a centre code to both plateau edges |
| `band_search` | 5-step binary search at W = 64, the chosen band and its neighbour at W = 192, fine preset from the last count |
| `fine_loop` | the loop on the fine bank: `pi_filter`, `sdm`, two `therm` decoders, `span_mean` and `lock_detect` |
| `pi_filter` | proportional-integral filter with three gears |
| `sdm` | first-order sigma-delta of the sub-step code onto `dith[1:0]` |
| `sum3` | three-word sum as a carry-save layer and a carry-select adder |
| `therm` | 7-bit code to 128 thermometer lines |
| `span_mean` | mean effective code over a lock window's span, alone and averaged with the window before |
| `lock_detect` | detector balance and phase over 64-cycle windows, lock, loss of lock and the gear shifts |
| `pick` | the select by `bbpd` at the flops, kept as its own module through synthesis |
| `ripple`, `step_up`, `flops` | an adder, an add of 0 to 3 and a register bank, each kept as its own module through synthesis |
| `regs` | APB register block |
| `pecsamp_ctrl_loop` | `fine_loop` alone with a fixed preset, for the loop decks through `d_cosim` |

## Ports of pecsamp_ctrl

| Port | Dir | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | inverted reference |
| `rst_n` | in | 1 | asynchronous reset, released through two flops. `en` and `div_reset` go safe at once |
| `bbpd` | in | 1 | 1 when `fb` leads `ref`, settled 2 ns after the rising reference edge |
| `fb` | in | 1 | feedback clock, asynchronous, clocks the Gray counter |
| `ph` | in | 2 | `{ph1, ph0}` of `tspc_div4`, asynchronous |
| `en` | out | 1 | powers up bias, regulator and DCO |
| `div_reset` | out | 1 | holds `tspc_div4` and `tspc_div2`, changes on a `clk` edge |
| `band` | out | 5 | coarse band, higher is faster |
| `fine` | out | 128 | thermometer, registered |
| `dith` | out | 2 | dither units, registered, `dith[0]` fills first |
| `trim` | out | 6 | regulator trim, higher raises vreg |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 8, 32 | APB, synchronous to `clk` |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | APB, no wait states, `prdata` and `pslverr` registered |
| `lock` | out | 1 | lock in acquisition or tracking |
| `irq` | out | 1 | an enabled bit of IRQ_STATUS is set |
| `gear` | out | 2 | status: 0 acquisition, 1 intermediate, 2 tracking |
| `state` | out | 4 | status: sequencer state |

## Sequencer

Cold start runs trim pass 1, the band walk, the band search and trim pass 2,
then releases the dividers and acquires. Relock after a loss of lock keeps
the trim and runs only the band search and acquisition. A failed band search
or acquisition, or a stopped `fb`, leads to one full retrim before the
failure is reported, because the usual cause is a ring that has left its lock
range since it was trimmed. A failure state holds until CTRL.restart or a
reset. Every way out of calibration (CTRL.restart, CTRL.run low, CTRL.manual)
passes through OFF or MANUAL, and both searches are cleared there, so that no
sweep or band search outlives it.

| Code | State | Outputs | Leaves when |
|---|---|---|---|
| 0 | OFF | `en` 0, dividers held, searches cleared | at once while CTRL.run is 1 |
| 1 | POWER | `en` 1, dividers held, band at POWER.preset_band | POWER.power_wait cycles have passed |
| 2 | TRIM | pass 1, fine at 64 | pass done: TRIM_FAIL or WALK |
| 3 | WALK | band steps of SEARCH.walk_step towards the target | plateau count within 3% of 512, 8 steps, or an end band: BAND |
| 4 | RECENTRE | pass 2 at the new band | pass done: TRIM_FAIL or WALK |
| 5 | BAND | band search, fine at 64 | done: retrim or BAND_FAIL on failure, else CENTRE (cold start) or RELEASE (relock) |
| 6 | CENTRE | pass 2 at the searched band | pass done: TRIM_FAIL or RELEASE |
| 7 | RELEASE | dividers held for 4 cycles, loop preset from the band search | dividers released on a `clk` edge: ACQUIRE |
| 8 | ACQUIRE | loop running, the time-out stopped while CTRL.hold is set and the loop is locked | tracking gear: TRACK. Loss of lock, a stopped `fb` or GEAR.timeout windows: retrim or LOCK_FAIL |
| 9 | TRACK | loop running | loss of lock: BAND. A stopped `fb`: retrim or LOCK_FAIL |
| 10 | MANUAL | codes from OVERRIDE, `en` 1, dividers running, searches cleared | CTRL.manual cleared: OFF |
| 11 | TRIM_FAIL | codes held, fine at 64 | restart |
| 12 | BAND_FAIL | as TRIM_FAIL | restart |
| 13 | LOCK_FAIL | as TRIM_FAIL | restart |

POWER.power_wait resets to 4000 cycles (40 µs), because `vref` comes within 0.5% of its final level 19 to 32 µs after `en` (`benches/bias.sp`, `start_vref_settled_us`, at tt, ss, ff and two crossings, schematic), and the trim search must not start on a moving reference. The model's bias is ready 50 ns after `en`, so the logic bench writes 200 cycles there.

The dividers are held in reset while the loop is loaded with its preset and
released on a `clk` edge, so the first feedback edge comes a fixed number of
DCO cycles after a reference edge whatever phase the dividers were in.

## Searches

Every count is taken over a window after a settling wait (SEARCH), in units of
ring edges (1.25 ns), so a window of W cycles reads 8W on rate. A count is
also checked on `fb` alone: `fb` must toggle W ± 12.5% times, which rules out
a stopped divider and dividers at 400 MHz or 1.2 GHz.

Trim pass 1 measures all 64 codes at W = 64 with the band at its preset. A
plateau is a run of codes whose counts stay within SEARCH.tolerance counts
(2) of the run's first count, and the longest run is kept. Pass 2 starts at
a centre code, measures it, and walks up and then down while the counts stay
within the tolerance of the centre's. The trim is set to the middle of the
plateau. A plateau of fewer than three codes, none at all, or one that
touches code 0 or 63 is TRIM_FAIL. A count is judged in the cycle after it is
taken, from registered compares.

After pass 1 the DCO may be far from 2.4 GHz, and the ring then sits at the
edge of its range for the target. The sequencer therefore steps the band
towards the target by SEARCH.walk_step bands (4, about 2.3%) and repeats pass
2 after each step, until the plateau count is within 3% of 512.

The band search sets the band bits from the top, keeping a bit when the count
at W = 64 is at or below 512. It then counts the chosen band and its
neighbour towards the target at W = 192 and keeps the nearer, comparing the
two errors a cycle after the neighbour's count. The fine preset
is 64 + (1536 - count) × GEAR.gain / 16, rounded, clamped to 1 to 128, and
formed one gain bit a cycle from an addend shifted a place each cycle. A
preset outside
that range, or an `fb` count off rate, is a failed search.

## Phase counter

`phase_count` takes `ph` and `fb` through two flops each, and the Gray
counter through two flops as a word. The Johnson state steps 00, 01, 11, 10
and `fb` toggles as `ph0` rises, so the position inside an `fb` period is
4 × (1 - `fb`) + the step counted from 01. A sample taken in state 01 may have
caught `fb` or the counter moving, and a locked loop samples exactly there.

| Samples | Advance taken |
|---|---|
| this and the last both outside state 01 | from the counter, `fb` and the step |
| otherwise | 8 plus the change of step folded to -2 to 1 |

The second rule holds while the divider runs within 25% of its rate. The
`fb` count and `stalled` (no counter change for three cycles) catch dividers
that do not.

The advance is registered before it is summed, and the 16-bit position and
edge counts are each kept as two bytes with the carry between them
registered. The low byte is read a cycle late to meet its high byte, so
`position` and `edges` are whole counts two cycles after the samples, and
`phase` one cycle after. `measure` takes both bytes of each difference on
every edge and applies the borrow in the cycle after the window closes.

## Fine loop

The filter works in fine steps with 12 fractional bits.

| Gear | Kp | Ki | Proportional term goes to |
|---|---|---|---|
| acquisition | 8 | 1/4 | thermometer |
| intermediate | 1 | 1/32 | thermometer |
| tracking | 1/16 | 1/1024 | sigma-delta |

The integral is held as a thermometer base plus a remainder of 1/4 to 7/4, so
the base moves only after the integral has drifted by half a step, and no
cycle adds across the whole integral. The integral is clamped to 1 to 128,
never the sum. The sigma-delta carries the remainder plus the tracking gear's
proportional term. The DCO sees the number of `fine` lines high plus the
number of `dith` lines high, whose mean is the integral plus the proportional
term in every gear except where the base plus an integer term runs past 0 or
127.

The detector settles 7 ns after the `clk` edge. Both outcomes of every
register that `bbpd` reaches are formed from registers through the whole
cycle, and `bbpd` only selects between them in `pick` at the flops. The
effective code handed to `span_mean` is summed from the registered code and
residue, and `span_mean` delays the decision and the window by one cycle to
meet it. The restart values for a gear shift, the preset, the gains and the
sigma-delta's constant terms are registered a cycle ahead from inputs that
hold still while they are needed.

The filter's clamp and base compares settle late in the cycle, so nothing
wide follows them:
- the sigma-delta gets each of the four residue cases (load, shift, clamp,
  and the moved remainder) as two terms and a one-hot choice, and a base
  change as a whole step of -1 to 1. It adds its accumulator to every case in
  a carry-save layer and a carry-select adder (`sum3`), the compares select a
  finished sum, and the whole step picks one of three line sets
- the clamp and base compares are made against constants of each gear, and
  the gear only selects among them
- the bank lines for the base and its neighbours are the base register's
  thermometer moved by a fixed number of places (the gear's step plus or
  minus one), and the compares select a line set. Line 127 is never set. An
  assertion checks the lines against the decode of the code on every edge.

Lock windows are 64 decisions long. A window is balanced when 32 ± 3
decisions are early, no run of equal decisions is longer than 4, and the
unwrapped phase spans two counts or less. The gear leaves acquisition after
two balanced windows in a row whose span means differ by half a step or less,
and the intermediate gear starts from their average. It runs one window
whose span opens at the first early-to-late flip and must hold no run longer
than 4, and tracking starts from that window's span mean. Once the gear has
left acquisition, a phase that moves two counts past the lock window's range
is loss of lock, and so is an integral at 1 or 128 in tracking.

`span_mean` divides with the top six bits of the span total loaded straight
into the remainder, which saves four steps of the division, and spends them
on the sum and the difference with the last window's mean, formed a quarter
of the word a cycle, so the mean is ready 26 cycles after the window as
before. The span total is kept in four parts with the carries between them
registered, and the carries are resolved as the division loads.

`pecsamp_ctrl_loop` runs the same loop without the phase count, so its lock
rests on the detector's balance and is held once the gear has left
acquisition. Its `gear` output is 1 in tracking only.

## Registers

Byte addresses, 32-bit words. An access to any other address sets
`pslverr`. Read data and `pslverr` are registered at the end of the setup
phase, from the address that the setup phase already holds, so a read still
completes in its access phase. A read returns the values of one cycle before
the access.

| Address | Name | Access | Fields (reset value) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] run (1), [1] manual (0), [2] hold in acquisition, which also stops the acquisition time-out while locked (0), [3] restart, write 1 |
| 0x04 | STATUS | RO | [0] lock, [2:1] gear, [7:4] state, [8] TRIM_FAIL, [9] BAND_FAIL, [10] LOCK_FAIL |
| 0x08 | IRQ_STATUS | RW1C | [0] lock, [1] loss of lock, [2] TRIM_FAIL, [3] BAND_FAIL, [4] LOCK_FAIL |
| 0x0C | IRQ_ENABLE | RW | [4:0] (0x1F) |
| 0x10 | CODES | RO | [4:0] band, [13:8] trim, [23:16] integer part of the integral |
| 0x14 | COUNTS | RO | [15:0] band search count at W = 192, [31:16] trim plateau count at W = 64 |
| 0x18 | PLATEAU | RO | [5:0] lowest code, [13:8] highest code |
| 0x1C | OVERRIDE | RW | [4:0] band (16), [13:8] trim (32), [23:16] fine lines, 0 to 128 (64) |
| 0x20 | SEARCH | RW | [7:0] trim settle cycles (32), [15:8] band settle cycles (8), [23:16] plateau tolerance in counts (2), [28:24] walk step in bands (4) |
| 0x24 | GEAR | RW | [7:0] acquisition timeout in 64-cycle windows (32), [19:8] fine steps a count at W = 192 in sixteenths (125) |
| 0x28 | POWER | RW | [15:0] cycles from `en` to the first trim code (4000), [20:16] preset band (16) |

GEAR.gain of 125 is 7.8 steps a count, for a 200 kHz fine step at 2.4 GHz.

## Timing

`make logic-timing` (`scripts/logic_timing.sh pecsamp_ctrl DIR`) runs the
stock OpenROAD flow's own synthesis step, `make synth` of `$FLOW_HOME` with
platform sky130hd, on the configuration `rtl/flow/config.mk`, with the flow's
work folders inside DIR under the build folder. The configuration reads
`rtl/*.sv` through `read_slang` and gives the flow CORNERS = slow fast with
the kit's `ss_100C_1v60` and `ff_n40C_1v95` Liberty files. The flow
synthesizes to the platform's typical Liberty, removes the assertions with
`chformal -remove`, and maps adders to ripple chains of `fa_1` and `ha_1`
cells before ABC. OpenSTA then times the flow's netlist at each of the two
corners, one corner a run, with the flow's own constraints
(`rtl/flow/constraint.sdc`): 100 MHz, `bbpd` 7 ns after the `clk` edge, the
APB 3 ns either side and a 5% derate, before placement and with ideal
clocks. `fb` and `ph` end in synchronizers and are not timed against `clk`.
The script fails on a missing tool, Liberty file or report line, and on a
negative slack.

| Top | Corner | Setup slack | From `bbpd` | Hold slack | Area |
|---|---|---|---|---|---|
| `pecsamp_ctrl` | ss_100C_1v60 | +0.762 ns | +1.140 ns | +0.615 ns | 91270 µm² |
| `pecsamp_ctrl` | ff_n40C_1v95 | +2.390 ns | +2.390 ns | +0.179 ns | |
| `pecsamp_ctrl_loop` | ss_100C_1v60 | +1.140 ns | +1.140 ns | +0.640 ns | 45623 µm² |
| `pecsamp_ctrl_loop` | ff_n40C_1v95 | +2.390 ns | +2.390 ns | +0.192 ns | |

The `pecsamp_ctrl` rows are from `make logic-timing`, and the
`pecsamp_ctrl_loop` rows from `scripts/logic_timing.sh pecsamp_ctrl_loop
DIR`, on the synthesis netlist. Area is the flow's synthesis cell area. The
flow's placement, repair and routing have not been run here.

A full adder's carry takes about 0.9 ns at ss, so the RTL keeps every carry
chain that must settle in one cycle to about nine bits, and three rules
follow from how the flow synthesizes:
- adders whose sums feed one select would be merged into one adder behind
  the select, so the halves of a carry-select sum are `ripple` modules kept
  through synthesis
- registers that load equal values would be merged, and the merged register
  then drives dozens of loads, so the sigma-delta's second terms and its
  accumulator copies are `flops` banks kept through synthesis
- a kept module receives no constants, so an increment is a `step_up`
  rather than a `ripple` with a zero operand

`notes/logic-timing.md` has the attempts and the worst remaining paths.

## Testbenches

| Target | Testbench | What it closes around | Prints |
|---|---|---|---|
| `make logic-test` | `tb_logic.sv` | the loop modules, a cycle model of the phase | `N passed, N failed` |
| `make logic-reset` | `tb_reset.sv` | `pecsamp_ctrl` on a divider stand-in, `pecsamp_ctrl_loop` on a cycle model | `unknown_outputs`, `N passed, N failed` |
| `make logic-bench` | `tb_logic_model.sv` | `pecsamp_ctrl` on `model/pecsamp_model.sv` at its tt defaults | `failures`, `trim_fail_reported` |
| `make logic-gear-sweep` | `tb_gear_sweep.sv` | `pecsamp_ctrl_loop` on a cycle model, outside CI | a table |

A failed assertion prints an ERROR line in Icarus and carries on, so every
target fails on such a line, on a non-zero exit and on a missing summary.
`make logic-bench` also exits non-zero when `failures` is not 0, after it
has printed every case. `signoff sim` then reports its two rows as not
measured, which fails them, and the figures stay in the bench's log. `make logic-test` passes 585 checks (128 s of CPU
time), and `make logic-reset` passes 16 with `unknown_outputs = 0`
(`signoff sim signoff/pecsamp.toml reset`, 3 s).

`tb_logic.sv` covers the thermometer, the sigma-delta's mean with the
decision picking between two inputs, every filter edge against the bench's
model in each gear, the clamps, the span mean and its restart, the lock
windows with the phase condition and loss of lock, and the closed loop from
presets 1, 2, 64, 65, 127 and 128 with and without a 20 ps step at cycle 80
and inside the intermediate window. Four more starts put the lock code
outside the bank (-40, -3, 131 and 150), where `lock` must stay low on every
edge. `tb_reset.sv` resets the loop in the middle of a span division and at
both gear shifts, and `pecsamp_ctrl` in the trim sweep, the band search,
acquisition and manual mode, checking every output on every edge.
Expected values are formed in the testbenches. `tb_logic.sv` steps its own
model of the filter and the span mean beside the design and compares every
bank code with it, and `tb_logic_model.sv` takes the expected plateau and
bands from the model's parameters. The sequencer's state and the loop's gear
are read only to place steps and resets in time.

### Logic bench cases

Each case is one simulation with the model's knobs set before power-up.
Figures are from `signoff sim signoff/pecsamp.toml logic` (RTL around the
model at its tt defaults), which took 44 s of CPU time.

| Case | Knobs | Expected | Result |
|---|---|---|---|
| `nominal` | none | tracking with lock, trim within a code of the model's plateau centre, DCO within 0.1% of 2.4 GHz, lock held 300 cycles | tracking after 10149 cycles, trim 20 on plateau 13 to 27 |
| `no_lock` | `div3.mode` 1 | TRIM_FAIL in state, STATUS and `irq`, `lock` never high | TRIM_FAIL after pass 1 (6668 cycles) |
| `stopped` | `div3.mode` 2 | as `no_lock` | TRIM_FAIL |
| `ratio2` | `div3.ratio` 2, the ring at 1.2 GHz | as `no_lock` | TRIM_FAIL |
| `ratio6` | `div3.ratio` 6, the ring at 400 MHz | as `no_lock` | TRIM_FAIL |
| `edge63` | `div3.window_shift` raised until the plateau reaches code 63 | as `no_lock` | TRIM_FAIL, plateau 48 to 63 |
| `walk` | `dco.step` 6% | band walk with the trim re-centred, tracking with lock, trim inside the model's plateau | 2 walk steps, tracking after 13694 cycles, trim 20 on 13 to 27 |
| `outside` | target midway between two bands, fine and dither steps of 2 kHz | LOCK_FAIL or BAND_FAIL, `lock` never high | LOCK_FAIL after a retrim, 22294 cycles |
| `frequency_step` | `dco.step` of one fine step, then 0.1% | the step is tracked without leaving tracking, 0.1% is back in tracking with lock | relocked 1696 cycles after the 0.1% step |
| `gear_step` | relock from 1%, 20 ps reference step 20 cycles into the intermediate gear | tracking with lock, held 300 cycles | tracking 136 cycles after the step |
| `band_edge` | target midway between bands 15 and 16, six relocks from ±1% with the reference moved a sixth of a period each time | every relock tracking with lock on band 15 or 16 | 1696 cycles a relock, all on band 15 |
| `temperature` | ring slowed by the least multiple of 5% that takes the trim found cold out of the window (25%) | trim search rerun, tracking again on a new code inside the new plateau | trim 20 to 32, plateau 22 to 42 |
| `restart_trim` | CTRL.restart at pass-1 code 6, POWER.power_wait back at 4000 | as `nominal`, and pass 1 at the preset band | tracking 13953 cycles after the restart, trim 20 |
| `restart_band` | CTRL.restart 100 cycles into the cold start's band search, power wait as above | as `restart_trim` | tracking after 13953 cycles, trim 20 |
| `stop_start` | CTRL.run low for 50 cycles at pass-1 code 6, power wait as above | `en` low while stopped, then as `restart_trim` | tracking after 13952 cycles, trim 20 |
| `hold` | CTRL.hold from power-up until 3072 cycles after lock in acquisition | acquisition with lock for 1.5 times GEAR.timeout, then tracking once released, no LOCK_FAIL and no retrim | locked in acquisition throughout, tracking 117 cycles after the release |

The restart cases put the power wait back at its reset value because a
sweep left running through a 4000-cycle wait crosses the whole plateau with
the dividers held, which is what exposed the searches that a restart did not
clear (`notes/seq-search-restart.md`). Every case also requires no unknown
output after reset, at least one release of the dividers, and every release
within 1 ns after a falling edge of the bench's own reference, where `clk`
rises (0.010 ns in every case). On a copy whose dividers were released
from a falling `clk` edge instead, half a cycle late, the `nominal` case
missed that check with 5.010 ns. The bench computes its expectations from
the model's parameters, so a refit moves the figures and not the checks.

### Planted fault

`tests/faults/logic_trim_fail_irq.patch` drops the TRIM_FAIL interrupt event
when trim pass 1 fails, while the state and STATUS still show the failure.
On a copy of the tree with the patch applied, `make -s logic-bench` reports
`failures = 5` (the `no_lock`, `stopped`, `ratio6`, `ratio2` and `edge63`
cases) and `trim_fail_reported = 0`, and exits non-zero. `signoff sim
signoff/pecsamp.toml logic` on that copy reports the `logic_bench` and
`logic_trim_fail` rows as not measured, so both fail.

### Gear handover

`make logic-gear-sweep` closes `pecsamp_ctrl_loop` around a phase integrator
with half a cycle of latency, for lock codes 64.0 to 65.8 in steps of 0.2
(preset 64 below 65 and 65 above), leads of -40 to 40 ps in steps of 20 ps,
2000 cycles each, with the acquisition agreement at half a step. It took
9.0 minutes of CPU time.

| Fine step | Reference step | Starts | Within 10 ps from the shift to tracking | Worst phase in tracking | Worst mean code error, first 256 tracking cycles | First tracking cycle |
|---|---|---|---|---|---|---|
| 176 kHz | none | 50 | 50 | 1.23 ps | 0.009 step | 245 to 309 |
| 176 kHz | 20 ps at cycle 80 | 50 | 50 | 1.47 ps | 0.009 step | 245 to 373 |
| 176 kHz | 20 ps in the intermediate window | 50 | 50 | 1.23 ps | 0.007 step | 309 to 373 |
| 200 kHz | none | 50 | 50 | 1.42 ps | 0.007 step | 245 to 309 |
| 200 kHz | 20 ps at cycle 80 | 50 | 50 | 1.67 ps | 0.008 step | 245 to 373 |
| 200 kHz | 20 ps in the intermediate window | 50 | 50 | 1.50 ps | 0.006 step | 309 to 373 |
| 206 kHz | none | 50 | 50 | 1.37 ps | 0.008 step | 245 to 309 |
| 206 kHz | 20 ps at cycle 80 | 50 | 50 | 1.54 ps | 0.008 step | 245 to 373 |
| 206 kHz | 20 ps in the intermediate window | 50 | 50 | 1.55 ps | 0.009 step | 309 to 373 |
| 251 kHz | none | 50 | 50 | 1.72 ps | 0.007 step | 245 to 309 |
| 251 kHz | 20 ps at cycle 80 | 50 | 50 | 1.91 ps | 0.007 step | 245 to 373 |
| 251 kHz | 20 ps in the intermediate window | 50 | 50 | 1.88 ps | 0.008 step | 309 to 373 |

Every start stays within 10 ps from the shift to tracking on. A step inside
the intermediate window spoils that window, and tracking starts from the
next one.
