# Closed loop, one block at a time

We closed the fine loop at tt with one more group of blocks on transistors at
each step, so that a fault shows at the step that brings it in. Every deck
runs the same loop logic through `d_cosim`, the same reference (50 Ω source,
50 ps edges, buffered by a `sky130_fd_sc_hd__buf_2` from step 2 on) and the
same start: the preset code in the acquisition gear, `fb` about 30 ps ahead of
the detector's balance point, and a 20 ps reference phase step. The
behavioural parts carry tt figures of the loop bench's block runs, set as
`.param` lines at the top of each deck.

Each step is a make target that compiles the logic into its own folder under
`build/loop/`, writes the tt model header there and passes the project root
to the deck as `ROOT`:

| Step | Target | Deck | Behavioural | Transistors (schematic) |
|---|---|---|---|---|
| 1 | `make loop-behavioural` | `benches/loop/behavioural.sp` | DCO, dividers, detector | none |
| 2 | `make loop-swap-detector` | `benches/loop/swap_detector.sp` | DCO, dividers | `bbpd`, reference buffer |
| 3 | `make loop-swap-dividers` | `benches/loop/swap_dividers.sp` | DCO with an 800 MHz output | `tspc_div4`, `tspc_div2`, `bbpd`, reference buffer, a `buf_2` for the ring's restorer |
| 4 | `make loop-swap-ring` | `benches/loop/swap_ring.sp` | tank voltages through 140 Ω a side | `bias`, `ldo`, `injbuf`, `div3`, `tspc_div4`, `tspc_div2`, `bbpd`, reference buffer |
| 5 | `signoff sim signoff/pecsamp.toml loop` | `benches/loop.py` | none in the in-lock run | every analog block |

The dividers and the ring start in an arbitrary state, so steps 3 and 4 place
the reference against `fb` rather than the other way round. `TSTART` in those
decks comes from a short run of the same deck with `TSTART=1n`, from an `fb`
edge taken before the logic leaves reset. The loop bench does the same inside
one transient (`doc/loop.md`).

The behavioural deck (`benches/loop/behavioural.sp`) integrates the DCO's
frequency deviation as `fb` cycles on a 1 F node
(`benches/loop/dco_behavioural.inc`), so the large `F0 · time` term stays in
the `fb` expression, where it is exact in double precision. Its detector is a
`d_dff` on event bridges, which balances at zero skew. `make loop-dco-open`
holds the code and checks the behavioural `fb` period against 24/f.

## What each step showed

These runs were made on the loop logic as first committed and the blocks of
that time. We record what they showed and not their figures, which later
block and logic changes have moved. The targets rerun them as the tree
stands.
- Step 1. The all-behavioural loop pulls in the start error and the step
  within a few cycles in the acquisition gear. It showed the lock window that
  held the phase step and the tracking gear's drift after it
  (`notes/swap-handover-step.md`).
- Step 2. The transistor detector leaves the loop's dynamics as they were and
  moves the balance point to some 45 ps of `fb` lag behind the `ref` pin.
- Step 3. With `fb` and `fbb` from the TSPC chain the balance point moves
  later again, because the dividers' edges are slower than the behavioural
  ones. The in-lock run therefore takes its balance point from a detector run
  behind the dividers.
- Step 4. The regulator, bias, injection buffer and ring cost several times
  step 3 per reference cycle, so the run stops in the acquisition gear. The
  ring divided by exactly three throughout and moved the balance point by
  less than 1 ps. The start was further out than placed because vreg settles
  from its operating point.
- Step 5 is the loop bench itself (`doc/loop.md`).
