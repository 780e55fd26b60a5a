# pecsamp

pecsamp is the 2.4 GHz sampling-clock PLL of the eight-way time-interleaved
pipelined ADC on our SKY130 mixed-signal chip. It is an integer-N bang-bang
digital PLL. An NMOS cross-coupled LC DCO runs at 24 times the 100 MHz
reference. Its first divider is a harmonic injection-locked three-stage ring
that divides by three, whose PMOS loads are also its common-mode synchronizer.
The ring runs from the IP's own regulator, and the regulator's trim code
centres the ring's lock range on 2.4 GHz. A TSPC divide-by-8 brings the
ring's 800 MHz to the 100 MHz feedback clock, a StrongARM detector compares it
with the reference, and the logic closes the loop on the DCO's fine bank.

```
 ref 100 MHz ──────────┬──────────────────────────────┐
                       │                              │ clk (inverted ref)
                    ┌──▼───┐  bbpd_out   ┌────────────▼─────────────┐
          ┌────────►│ bbpd ├────────────►│ logic: PI filter,        │
          │ fb, fbb └──────┘             │ sigma-delta, thermometer,│
          │                              │ lock and gear            │
 ┌────────┴──┐  ┌───────────┐            └──┬──────────┬────────────┘
 │ tspc_div2 │◄─┤ tspc_div4 │◄─┐     band[4:0]   fine[127:0], dith[1:0]
 └───────────┘  └───────────┘  │ d3 800 MHz │          │
               ┌────────┐  ┌───┴──┐         │          │      trim[5:0]
   vreg ──────►│ injbuf ├─►│ div3 │◄─ vreg  │          │      ┌──▼──┐
               └───▲────┘  └──────┘      ┌──▼──────────▼──┐   │ ldo ├─► vreg
                   │ 2.4 GHz             │ dco_core       │   └─────┘
   coil (outside) ─┴─────────────────────┤ dco_coarse     │
               ┌────────┐                │ dco_fine       │   bias: vbn, vref
   clk_out ◄───┤ outbuf │◄───────────────┤                │
   (150 fF)    └────────┘                └────────────────┘
```

## Results

Every figure below comes from the `loop` bench on the schematic of every
block, with junction areas and estimated wire loads, at tt (1.80 V, 27 °C), ss
(1.71 V, 125 °C, high resistors and capacitors) and ff (1.89 V, −40 °C, low
resistors and capacitors). The settling run uses behavioural blocks and says
so.

| Figure | tt | ss | ff | Run | From |
|---|---|---|---|---|---|
| Lock (`locked`, rows `lock_tt` and `lock`) | 1 | 1 | 1 | settling and in-lock runs | behavioural settling run and schematic in-lock run |
| Settling to ±10 ps from a 30 ps start | 820 ns | 810 ns | 830 ns | settling run, 800 cycles | behavioural DCO, dividers and detector, RTL |
| Back inside ±10 ps after the 20 ps step | 20 ns | 10 ns | 30 ns | settling run | behavioural |
| First tracking cycle | 377 | 377 | 505 | settling run | behavioural |
| Worst phase error in tracking | 2.45 ps | 0.78 ps | 1.57 ps | settling run | behavioural |
| `fb` edges a reference edge, `ph0` edges an `fb` edge | 1, 2 | 1, 2 | 1, 2 | in-lock run, 10 cycles | schematic |
| Correction against the tuning runs' gain (`inlock_gain_ratio`) | 1.01 | 0.98 | 1.02 | in-lock run | schematic |
| Supply power of the analog blocks (row `power`, tt only) | 14.80 mW | 12.97 mW | 17.42 mW | in-lock run | schematic |
| Trim code, and the plateau that divides by three | 22 (18 to 27) | 31 (21 to 42) | 13 (12 to 15) | trim block run | schematic |
| Band and fine preset | 15, 65 | 23, 78 | 5, 66 | tuning block run | schematic |
| Fine step at the preset band | 196.1 kHz | 195.4 kHz | 198.9 kHz | tuning block run | schematic |
| Dither step over fine step | 1.12 | 1.05 | 1.08 | tuning block run | schematic |
| Tank swing, peak differential | 1.14 V | 1.05 V | 1.29 V | tuning block run | schematic |
| DCO build-up from a 1 mV kick to 90% | 5.6 ns | 7.2 ns | 4.0 ns | tuning block run | schematic |
| Detector balance point (`fb` after `ref`) | 38.0 ps | 52.5 ps | 28.1 ps | detector block run | schematic |
| CPU time of the bench | 2637 s | 2415 s | 2915 s | all runs of the bench | |
| Whole transistor loop of 200 cycles, projected | 225 min | 197 min | 261 min | from the in-lock run's cost | |

The figures come from the CI run of `signoff run signoff/pecsamp.toml` on
commit "Drop dead code from the loop bench and compile the logic once", made on
this machine with the three corners in parallel (about 50 minutes of wall
time). The whole loop on transistors would take 197 to 261 CPU minutes a corner, measured from the in-lock run's
cost per reference cycle, against the 30 minutes a corner that the
specification allows. The bench therefore uses the specification's two-run
form at every corner: the settling run on behavioural DCO and dividers fitted
to the corner's own block runs, and ten reference cycles on transistors
started in lock. `doc/loop.md` describes both, and `doc/loop_swaps.md` records
how the blocks were brought onto transistors one group at a time.

Random jitter, spurs, the DCO's and divider's own ranges, the regulator's
supply rejection, the model and the logic's flow are not measured yet. The
verdict of that run is SIGNOFF OPEN, and `signoff/pending` lists every row,
cell and fault still open with its reason.

## Sign-off

The project needs the `signoff` command, which is installed on our machines and
judges every row of the specification from the project's own benches. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of rows,
cells and faults that are not met or not built yet, which every run prints.

## Commands

```
make          # the closed loop at typical: lock, settling time and power
make test     # unit tests, logic benches and the whole signoff run (what CI runs)
```

Each sets itself up on a fresh machine (`scripts/setup.sh` installs numpy,
scipy, matplotlib and pytest through pip and checks for ngspice, Icarus,
signoff and the sky130A PDK).

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top `pecsamp_analog` |
| `rtl/` | the loop logic in SystemVerilog and its Icarus testbenches |
| `benches/` | the loop bench (`loop.py`), its measurements, the behavioural loop and the block testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block ports, logic, loop, design review and the design notes |
| `tests/` | unit tests of the measurements, with their input cases |
