# Closed loop, one block at a time

We close the fine loop at tt with one more group of blocks on transistors at
each step, so that a fault shows at the step that brings it in. Every deck
runs the same loop logic through d_cosim (compiled with `PRESET=65`), the same
reference (50 Ω source, 50 ps edges, buffered by a `sky130_fd_sc_hd__buf_2`
from step 2 on) and the same start: the preset code in the acquisition gear,
fb about 30 ps ahead of the detector's balance point, and a 20 ps reference
phase step. The behavioural parts carry the tt figures that the loop bench's
block runs found on the schematic: trim 20, band 15, preset 65 at 2.4000 GHz,
206 kHz for a fine step and for a dither unit, and 0.55 V peak on each tank
side.

The phase error is fb minus ref at the 0.9 V crossings, with ref taken at the
detector's clock pin. A run is locked by the rule of the loop bench's settling
run: the error settles within ±10 ps and stays there to the end, the lock flag
rises, the gear shifts, and at least 30 cycles in the tracking gear stay
within ±10 ps. The behavioural detector balances at zero skew. The transistor
detector balances with fb some 45 to 50 ps after its ref pin, so from step 2 on
the error is taken against the mean error of the run's own tracking-gear limit
cycle, from 20 cycles after the shift to the end. That balance point is given
in each row. A run that ends before the gear shift is judged on what it shows
and says so.

CPU is the user plus system time of the ngspice process, which also runs
Icarus, on a shared 8-core machine. Each run has its own folder under
`build/swap/`, which holds the compiled logic and a copy of the three kit
cells that the decks use:

```
mkdir -p build/swap/RUN
iverilog -g2012 -o build/swap/RUN/pecsamp_ctrl_loop.vvp -s pecsamp_ctrl_loop_cosim \
  -P pecsamp_ctrl_loop_cosim.PRESET=65 rtl/*.sv rtl/tb/pecsamp_ctrl_loop_cosim.sv
python3 -c "import sys; sys.path.insert(0, 'benches'); import spice; \
  spice.stdcell_library(['buf_1', 'buf_2', 'inv_1'], 'build/swap/RUN')"
cd build/swap/RUN && ngspice -b /work/main/benches/loop/swap_detector.sp
```

The dividers and the ring start in an arbitrary state, so steps 3 and 4 place
the reference against fb rather than the other way round. `TSTART` in those
decks comes from a six-cycle run of the same deck with `TSTART=1n`, from an
fb edge taken before the logic leaves reset.

## Results at tt

| Step | Deck (run) | Behavioural | Transistors (schematic) | Reference cycles | Locked | CPU s | Remark |
|---|---|---|---|---|---|---|---|
| 1 | `benches/loop/behavioural.sp` as committed (`step1_asis`) | DCO, dividers, detector | none | 200 | no | 73 | The deck's own settings (preset 64, 200 kHz, 200 cycles). Lock flag at cycle 196, no gear shift before the end |
| 1a | `behavioural.sp` with the tt settings, as the loop bench's settling run sets them (`step1_tt400`) | DCO, dividers, detector | none | 400 | no | 137 | Lock at 132, shift at 159, then the phase walks to +67 ps by cycle 400 (`notes/swap-handover-step.md`) |
| 1b | as 1a, on the later logic with the two-window check and an intermediate gear (`step1b`) | DCO, dividers, detector | none | 400 | no | 151 | Within ±10 ps from cycle 83 to the end, lock at 132, error within ±2 ps from cycle 291, tracking from 378. Only 22 tracking cycles (worst 1.2 ps) fit before the end, so the rule needs about 410 cycles |
| 2 | `benches/loop/swap_detector.sp` (`step2`) | DCO, dividers | `bbpd`, ref buffer | 400 | yes | 431 | Balance point 44.3 ps. Start −27 ps, within ±10 ps from cycle 83, lock 196, shift 223, tracking worst 3.5 ps over 177 cycles |
| 3 | `benches/loop/swap_dividers.sp` (`step3`) | DCO with an 800 MHz output | `tspc_div4`, `tspc_div2`, `bbpd`, ref buffer, a `buf_2` for the ring's restorer | 400 | yes | 899 | Balance point 51.1 ps. Start −38.8 ps, within ±10 ps from cycle 148, lock 196, shift 223, tracking worst 7.9 ps over 176 cycles |
| 4 | `benches/loop/swap_ring.sp` (`step4`) | tank voltages, through 140 Ω a side | `bias`, `ldo` at trim 20, `injbuf`, `div3`, `tspc_div4`, `tspc_div2`, `bbpd`, ref buffer | 70 | not reached | 830 | Acquisition only, since 70 cycles end at the first lock window. Against step 3's balance point: start −66 ps (`notes/swap-ring-start.md`), in the limit cycle from cycle 9, limit cycle −7 to +12 ps (its own mean is 53.5 ps after the ref pin), the step at cycle 40 back within ±10 ps in four cycles, one fb edge for every ref edge, vreg 1.136 V |
| 5 | `benches/loop.py`, ten cycles started in lock (CI run, tt) | none | every analog block | 10 | yes, count and correction | about 67 a reference cycle | One `fb` edge a reference edge and two `ph0` edges an `fb` edge, correction 1.01 of the tuning runs' gain, errors from −1 to 16 ps against the detector run's balance point, 14.8 mW |

Steps 1 to 4 ran on the loop logic as first committed, before the two-window
gear shift. The placement runs of steps 3 and 4 took a further 14 and 75 CPU
seconds.

## What each step showed

- Step 1. The committed deck stops at 200 cycles, four cycles after the lock
  flag rises and before the gear can shift, so it cannot pass the rule as it
  stands. With the tt settings and 400 cycles the acquisition gear pulls in
  the 30 ps start within eight cycles and the 20 ps step within three, but the
  lock window that set the tracking code held the step, and the tracking gear
  then drifted off by 0.4 step. The later logic keeps the phase within ±2 ps
  from cycle 291, but it shifts to tracking so late that 400 cycles
  leave 22 tracking cycles, short of the 30 that the rule asks for.
- Step 2. The transistor detector leaves the loop's dynamics as they were.
  Its balance point of 44.3 ps, against the 47 ps of the loop bench's detector
  run, moved the start error to −27 ps. The tracking limit cycle is 5.2 ps
  peak to peak.
- Step 3. With fb and fbb from the TSPC chain the balance point moves to
  51.1 ps. The acquisition limit cycle reaches 13 ps against that point, so the
  error enters ±10 ps for good only at cycle 148. After the shift an 8 ps
  offset decays in about 60 cycles to a limit cycle within ±1 ps.
- Step 4. The regulator, bias, injection buffer and ring cost 12 CPU seconds a
  reference cycle against 2.2 for step 3, so the run stops in the acquisition
  gear. The ring divided by exactly three throughout, and its acquisition limit
  cycle (19 ps peak to peak, centred on 53.5 ps) and step response match step
  3's (19.5 ps, centred on 54.1 ps). The ring and its supply therefore move
  the balance point by less than 1 ps. The start was 36 ps further out than
  placed because vreg settles from its operating point over the first 100 ns.
- Step 5 is the loop bench's own run and its row is left for that bench.
