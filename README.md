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

Every figure below comes from one run of the `loop` bench at the typical
corner (tt, 1.80 V, 27 °C), `signoff sim signoff/pecsamp.toml loop --corner tt`,
on the schematic with junction areas and estimated wire loads. The settling run
uses behavioural blocks and says so.

RESULTS_TABLE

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
