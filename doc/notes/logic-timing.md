# Register paths of the logic missed 10 ns at ss in the stock flow

Through the stock sky130hd flow with CORNERS = slow fast and a 5% derate,
`pecsamp_ctrl` missed setup by 3.06 ns after CTS and 3.02 ns after global
route, and the flow could not repair it. The old `make logic-timing` had
passed with +0.467 ns only because its own Yosys script mapped adders as
Kogge-Stone carries, which the flow does not do. Run through the flow's own
synthesis step and OpenSTA at `ss_100C_1v60` (the present
`make logic-timing`), the same RTL gave -3.954 ns on the synthesis netlist.

## Cause

The flow extracts full adders after coarse synthesis and maps them to
`fa_1` and `ha_1` cells ahead of ABC, so every adder becomes a ripple chain
at about 0.9 ns a bit at ss, and ABC cannot restructure through it. Every
carry chain longer than about nine bits missed the cycle:
- the position and edge counts in `phase_count`, 16-bit sums fed through the
  Gray decode and the advance in the same cycle (-3.954 ns)
- the span total and the average in `span_mean` (-3.3 ns)
- the 16-bit differences in `measure` (-0.84 ns)
- the sigma-delta's three-word sums of 14 bits (-1.1 to -2.9 ns)
- the lock detector's phase ends, a subtraction and a compare in a row
  (-0.43 ns)

Two more effects of the flow's synthesis came out on the way. Adders whose
sums feed one select are merged into one adder behind the select, which put
the filter's compares ahead of the sigma-delta's carry chain. Registers that
load equal values are merged, and one register of the sigma-delta's second
terms then drove up to 30 loads (1.7 ns from its clock).

## Attempts

Each figure is the worst setup slack of `pecsamp_ctrl` at ss from
`scripts/logic_timing.sh` (stock flow synthesis, synthesis netlist).

| Change | Slack | Worst path then |
|---|---|---|
| RTL as it stood | -3.954 ns | `phase_count` position |
| Advance registered, position and edges in bytes with a registered carry, `measure` a byte a cycle, span average a quarter a cycle | -3.349 ns | span total |
| Span total in four parts with registered carries, averaging registers free-running, `measure` bytes on every edge, phase ends from one subtraction | -2.928 ns | sigma-delta |
| Sigma-delta sums as carry-save and carry-select in kept `ripple` halves, 5-bit groups | -0.869 ns | sigma-delta |
| 4-bit groups, phase flag tested before its select | -0.918 ns | sigma-delta |
| Filter compares against constants of each gear | -0.644 ns | sigma-delta |
| 3-bit groups | -0.371 ns | sigma-delta |
| Group carries as and-or | -0.312 ns | sigma-delta |
| Four residue cases and a whole step, added to the units after the choice | -1.776 ns | sigma-delta, the add of the step |
| The whole step as a select among line sets | -0.689 ns | sigma-delta, second terms' fanout |
| `keep` on the second terms' wires | -0.311 ns | the same, 30 loads; not kept |
| An adder for each gear with the second terms as constants | -1.603 ns | sigma-delta accumulator fanout; not kept |
| Second terms in kept `flops` banks | +0.078 ns | sigma-delta |
| An accumulator copy for each outcome | -0.439 ns | trim search compares |
| Trim counts judged a cycle after the count | +0.277 ns | span total resolve |
| Span carries resolved in kept `ripple` adders | -0.442 ns | loss of lock, with zero operands mapped as full adders |
| Loss-of-lock bounds registered | +0.228 ns | span total resolve |
| Span carries resolved in kept `step_up` adders | +0.762 ns | sigma-delta |

A change anywhere moved the others by up to 0.5 ns, because ABC maps the
flattened design at once, so each row was synthesized in full.

## Fix

- `phase_count` registers the advance, and each 16-bit count is two bytes
  with the carry registered between them. The outputs are whole counts two
  cycles after the samples.
- `measure` takes both bytes of each difference on every edge and applies
  the borrow a cycle after the window closes, so `done` comes a cycle later.
- `trim_search` judges a count in the cycle after it is taken.
- `span_mean` keeps the span total in four parts, resolves their carries
  with `step_up` adders as the division loads, divides from the top six bits
  of the total (four steps fewer) and spends the four cycles on the sum and
  difference with the last mean, a quarter of the word a cycle. The mean is
  ready 26 cycles after the window, as before.
- The filter compares against constants of each gear, and passes the
  sigma-delta four cases and a whole step. The sigma-delta adds each case in
  `sum3` (carry-save layer and 3-bit carry-select groups of kept `ripple`
  halves), and the step selects among three line sets. Its second terms and
  accumulator copies are kept `flops` banks.
- The lock detector finds a new phase end from one subtraction against the
  phase at that end, and registers its loss-of-lock bounds.

`make logic-timing` now gives +0.762 ns of setup slack at ss and +2.390 ns at
ff, with +0.615 ns and +0.179 ns of hold slack, and `pecsamp_ctrl_loop`
+1.140 ns at ss. The worst remaining paths at ss (`make logic-timing`,
synthesis netlist):

| End | Slack |
|---|---|
| sigma-delta units | +0.762 ns |
| lock detector phase ends and span | +1.069 ns |
| bank lines (from `bbpd`) | +1.140 ns |
| filter base, remainder, code and residue | +1.308 ns |
| band search preset product | +1.429 ns |
| trim search plateau | +1.613 ns |

The flow's placement, repair and routing have not been run on this netlist
here.
