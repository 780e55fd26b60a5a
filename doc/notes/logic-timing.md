# Register paths of the logic missed 10 ns at ss before placement

`make logic-timing` gave `pecsamp_ctrl` a worst setup slack of -1.801 ns at
`sky130_fd_sc_hd__ss_100C_1v60` with a 5% derate (98 endpoints, synthesis
netlist, ideal clocks). The path from `bbpd`, which was the review's failing
case (28.4 ns against 9.7 ns), already met with 0.036 ns. The target now
gives +0.467 ns for `pecsamp_ctrl` and +0.584 ns for `pecsamp_ctrl_loop`,
with the period, the 7 ns `bbpd` delay, the 3 ns APB delays and the derate
unchanged and no new path made false or multicycle.

## Cause

Two things added up.

- ABC's delay model leaves out clock to Q, setup and the derate, and it read
  about 1 ns short of OpenSTA on these paths. With a 10 ns target its worst
  path (the band search's preset product, 10.7 ns in its own model) could not
  meet, and ABC then relaxed every other path up to that delay. Adders came
  out as ripples of `maj3_1` cells at about 0.9 ns a bit.
- Several registers were fed by an add, a compare and a select in a row
  within one cycle: the sigma-delta added its accumulator after the filter's
  clamp and base compares, the bank lines were decoded after the same
  compares, the band search shifted its addend by a variable amount, and the
  APB read ran from `paddr` to `prdata` in the cycle.

## Attempts

Figures are the worst setup slack of `pecsamp_ctrl` from the synthesis
netlist, except where `pecsamp_ctrl_loop` is named.

| Change | Slack |
|---|---|
| Both outcomes formed from registers, `bbpd` selecting at the flops | -19.2 ns |
| Integral held as base plus remainder, restart and preset values registered a cycle ahead, `pick` kept as a module, ABC speed script | -2.274 to -2.547 ns (`pecsamp_ctrl_loop` +0.703 ns) |
| Kogge-Stone carries, Yosys's default ABC script | -1.801 ns (`pecsamp_ctrl_loop` -1.685 ns) |
| Clamp test reduced to base and remainder compares | -2.355 ns |
| ABC target 9 ns and 8 ns on the above, RTL unchanged | -1.203 and -1.129 ns |
| Preset product from an addend shifted a place a cycle, clamp test as above | -1.853 ns |
| Lock detector's phase span taken from the phases at the window's ends | -2.088 ns |
| Sigma-delta sums formed for every residue candidate ahead of the select | -0.725 ns |
| APB read data and `pslverr` registered at the setup phase, neighbour band compared a cycle after its count, effective code summed after the flops | -0.769 ns |
| The same with an 8 ns ABC target | +0.012 ns |
| `pick` mapped first with a 1.5 ns target | +0.565 ns |
| Gains registered from the gear, load kept out of the sigma-delta adders | +0.087 ns |
| Bank lines moved from the decode of the base register | +0.395 ns (`pecsamp_ctrl_loop` +0.584 ns) |
| Read data registers taken out of reset, so that a read during reset returns the reset values | +0.467 ns |
| `therm` written as a shift and a subtraction | -0.230 ns (`pecsamp_ctrl_loop` +0.027 ns), not kept |

Small RTL changes moved the result by up to 0.5 ns either way, because ABC
maps the whole flattened design at once. We therefore took logic depth out
of the failing paths rather than tuning ABC further.

## Fix

- The sigma-delta gets every residue candidate as two terms and a one-hot
  choice. It adds its accumulator to each candidate, and the filter's late
  compares only select a sum.
- The bank lines of the codes near the base are the base's own thermometer
  moved by a fixed number of places, so only registers are decoded. An
  assertion compares them with the decode of the code on every edge.
- The gains and the sigma-delta's second terms are registered with `gear_q`.
- The band search multiplies with a shifted addend and compares the
  neighbour's error a cycle after its count (one more cycle a search).
- The lock detector keeps the phases at both ends of the window's span.
- APB read data and `pslverr` are registered at the end of the setup phase,
  so the access phase still needs no wait state.
- `pick` is mapped first with a 1.5 ns target, so that ABC sizes the `bbpd`
  buffer tree, and the rest with an 8 ns target.

The worst remaining paths of `pecsamp_ctrl` (synthesis netlist, `make
logic-timing`):

| Start | End | Slack |
|---|---|---|
| sequencer timer | sequencer state | +0.467 ns |
| Gray synchronizer | feedback position and edge count | +0.522 ns |
| `bbpd` (7 ns input delay) | bank lines | +0.585 ns |
| phase | lock detector phase flag | +0.623 ns |
| trim search reference count | trim code | +0.847 ns |
| filter registers | sigma-delta units | +1.122 ns |
| APB inputs (3 ns input delay) | registers | +2.639 ns |
| read data register | `prdata` (3 ns output delay) | +6.298 ns |

The area grew from 61634 µm² to 79374 µm², most of it in the moved bank
lines. The flow's own placement and repair have not been run on this
netlist here.
