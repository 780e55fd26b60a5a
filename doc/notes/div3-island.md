# Ring held at two thirds of the input at ff

At ff the ring ran at 1.6 GHz, two thirds of the 2.4 GHz input, at 18 codes
of the trim range (45 to 47 and 49 to 63 in the CI run of e13ddd1, `divider`
bench). The lock at two thirds needs the second harmonic of the injection,
which `inj` carries 21 dB below its fundamental. On a stiff supply the ff ring
divides by three from 0.975 to 1.075 V and runs at two thirds from 1.35 V up,
while the ss ring divides by three up to 1.425 V. These edges come from hand
runs of a copy of the `ring_plateau` deck with a two-thirds check added (25 mV
steps of 30 ns, schematic, not kept). vref came from a diode and a resistor
and was nearly the same at every process, so the ss plateau and the ff island
sat at the same codes and no code range could hold one and exclude the other.

## Cause

vreg at a given code followed vref, and vref did not follow the ring's speed.
The ss ring needs 1.18 to 1.21 times the vreg of the ff ring at the same
temperature. vref was 0.613 V at ss and 0.594 V at ff (bias bench), a ratio of
1.03.

## Attempt 1: ring-load replica on the core's current

We took vref from the source-gate voltage of one ring load (pfet_01v8_lvt,
W = 0.92 µm, L = 0.7 µm, gate and drain at vss) carrying a copy of the beta
multiplier's 20 µA. With ideal currents the replica needs 15.7, 19.6 and
23.5 µA at −40, 27 and 125 °C to match the ring's plateau middle at tt, and
within 9% of that at ss and ff, so the replica tracks the ring over process
when its current does not follow the resistors. The core's current goes as
1/R², and the ±15% of res_high_po moved the replica by 19% from low to high
passives at ss. Measured as the vreg that the plateau middle needs over vref,
ss and ff still differed by 1.21, against 1.22 with the old reference (hand
DC runs of the bias with the branch added, schematic). Not kept.

## Attempt 2: the replica on a PTAT current (kept)

The replica now takes eight units of a small weak-inversion multiplier of its
own, whose current is n·Vt·ln(8)/R and so follows the resistors only as 1/R.
The regulator's step is 7.3 mV from 0.915 V at tt, so code 63 gives 1.307 V at
ff, below the island, and the ss plateau ends near code 57. On the way we met
and mended these:

- The mirror copies were W = 32 µm against a W = 4 µm diode, and their ratio
  moved from 6.6 to 8.0 over temperature, which doubled vref's slope. Every
  mirror branch is now a W = 4 µm unit.
- The copies' gate line lagged the supply, and vref moved −40 dB for the
  supply at 1 MHz against −54 dB before. The copies take their gate through
  500 kΩ with 2.5 pF to vdd, which gives −54 dB again.
- A 41 kΩ ladder with a bleed resistor on vreg sent the divider bench's
  operating-point search at ff to a false solution with vref at 0.925 V, and
  the running phase margin fell to 40° at tt. The ladder is back at 24 kΩ
  with 292 Ω a bit.
- A ladder switch that opens dumps its channel charge into the ladder's low
  end. With the 41 kΩ ladder fb fell by 0.15 V and vreg rose by 50 to 70 mV
  over a 30 ns code at every rising LSB at ff (hand run of bias and regulator
  on a 6 kΩ load, schematic), and in the divider bench the ring ran at two
  thirds at code 63 of the coarse pass. With the 24 kΩ ladder the excess was
  30 to 37 mV. Each switch has an antiphase dummy now, and vreg at the top
  codes stays within 7 mV of its settled value in the same hand run.
- At the low end of the plateau the ring node carries a shoulder that crosses
  the middle once more a cycle, and the bench counted code 11 at ff as an
  island while d3 ran at 800 MHz. The bench now counts a ring edge only on a
  swing from below 0.4 to above 0.6 of vreg.

The figures of the kept design are in `doc/supply.md` and `doc/divider.md`.
