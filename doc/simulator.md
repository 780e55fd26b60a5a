# Simulator facts

These are the ngspice and Icarus behaviours that the decks and benches work
round. Each cost a run before it was found, and the workaround stands in the
deck or bench named.

## ngspice

- **A port past the first 400 characters of a long .subckt line loses its
  connection when its name is also a `.param`.** `dco_fine` had `vdd` as its
  last port, about 950 characters into the joined header, and the models
  header defines `.param vdd`. ngspice renamed the node to `{vdd}`, so the
  bias divider of the varactor rails hung from a floating node and both rails
  sat at 0 V instead of 0.9 V in every deck that included `spice/dco_fine.sp`
  itself. Those decks saw a fine step of 5 to 27 kHz, and one at ff fell with
  the code. signoff's own netlist writes the header on one line, where the
  node stayed connected, so the `dco` bench measured the intended bank
  (189 kHz at 2.4 GHz at tt). A test deck showed the loss at 100 ports and
  none at 95. `dco_fine` now has `vdd vss` first, and a 450 ns run of the
  tank with 32 units switched at 150 ns then moved by 186 kHz a unit at once
  (hand run, tt, schematic).
- **XSPICE tightens the time step.** A deck with A devices gets `trtol` 1 in
  place of 7 ("Reducing trtol to 1 for xspice 'A' devices"). The loop decks
  set `xtrtol` back to 7.
- **Event bridges act at the first time point past the threshold.** The
  behavioural detector in `benches/loop/behavioural.sp` decided against the
  sign of leads of a few picoseconds with a coarse step, so the deck adds a
  breakpoint grid of 1 ps around each `ref` crossing.
- **`$` in an included control file.** A `.control` block kept in an
  included file lost every line's text from a `$` variable onward, so its
  `if` and `while` lines had no condition. Control blocks stay in the deck.
- **Repeated time points.** A PWL corner can be written twice with the same
  time by `wrdata`, and a gmin-stepping note can land inside an echoed value.
  The model bench drops a line whose time repeats the one before (and still
  refuses one that goes back), and echoes its values after the last point.
- **"timestep too small" at a reference edge.** The spur deck at a 4 ps
  maximum step stopped at 35.975 ns on a falling edge of the reference
  source, with and without `rshunt`. The cause was not found. A step check
  of the spur bench was made at 5 ps instead; it came from blocks that have
  since changed and is no longer quoted.
- **The kit's deep n-well diode.** `diode_pw2dn` takes its area in the kit's
  own units (1 µm² is `area=1e12 perim=4e6`) and slowed the DCO transient
  fourfold. The isolated p-wells of the pair and the output buffer are fixed
  capacitors to vdd at their reverse-biased value (150 fF and 40 fF).

- **ngspice 45 dies on a signal while it reads the in-lock deck.** The
  loop bench's in-lock run ended with signal 11 and an empty log at tt in one
  CI run and at ss and ff in a later `signoff sim`, each time at once and
  again on a rerun. It needs the init file that signoff writes
  (`ngbehavior=hsa` with its other settings) and happens or not by the
  layout of the heap: the same deck ran with the init file in a folder of
  another name, or with its comments shortened. valgrind shows reads of
  memory freed by a `realloc` while the deck is read. `spice.run_retried`
  runs a crashed deck again with a padding comment after the title, up to
  eight times, and the loop bench prints each crash. By hand the ss deck
  crashed unpadded and with 144 characters of padding, and ran with 48 and 96.
  The ff deck of a later `signoff sim` crashed with 7 of 16 paddings in steps
  of 8 characters and with 6 of 9 in steps of 48, each within 4 s, so three
  tries were too few. In the CI run of 732c4b2 the ss deck crashed on all nine
  tries, and the ff deck ended on "internal error -- bus error" with exit
  code 1, which the bench took for a failed simulation. The trigger is the
  loop logic's single `dac_bridge` of 132 lines on continuation lines: by
  hand, in the CI's own folders, the ss deck crashed with 15 of 24 paddings
  and the ff deck with 6 of 12, and with the bridge split into eleven bridges
  of 12 lines each neither crashed with any of them. The loop bench now writes
  the split bridges, and `spice.run` also counts ngspice's own bus-error and
  segmentation-fault messages as a crash.

## Icarus under d_cosim and in testbenches

- **Ports wider than 32 bits.** `d_cosim` with Icarus passes only the low 32
  bits of a port, and on the wrong lines. `rtl/tb/pecsamp_ctrl_loop_cosim.sv`
  splits the bank into four 32-line ports, and `sim_args` names the compiled
  file itself.
- **A reset held from time zero is no edge.** Registers with an asynchronous
  reset on the falling edge of `rst_n` stay unknown when `rst_n` is low from
  the start. The loop decks and the model testbenches start `rst_n` high and
  pull it low at 0.5 ns.
- **Decision and clock in one time step.** A testbench that set `bbpd` and
  raised `clk` in the same step gave results that depended on evaluation
  order. Testbenches change `bbpd` at least 1 ns before the edge, as the
  detector does.
- **`$isunknown` on a wide concatenation** returned true in Icarus 13 with
  every bit known. The reset test reduces the outputs with `^` and compares
  with `1'bx`.
