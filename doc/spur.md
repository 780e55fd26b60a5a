# Spur bench

The `spur` bench (`benches/spur.py`, main deck `benches/spur.sp`) measures the
spurs at 50 and 100 MHz offset from the carrier with the fine code toggling
one step every reference cycle. It simulates the whole analog top,
`pecsamp_analog`, on the schematic of every block with its junction areas and
estimated wire loads: the DCO with its coil, both buffers, the divider chain,
the detector, the regulator and the bias. The loop is open. Unit 64 of the
fine bank toggles at 50 MHz, so the code alternates between 64 and 65, and
the DCO runs at the band and trim that the bench finds for itself.

## Stimulus and loads

| Net | Bench |
|---|---|
| `ref` | 100 MHz pulse with 50 ps edges, through 50 Ω into a `buf_2` |
| `fine64` | an `inv_1` whose input changes 0.3 ns after every falling edge of the reference, where the bank flops of the logic switch |
| `fine0` to `fine63`, `dith0` | held at vdd |
| `fine65` to `fine127`, `dith1`, `div_reset` | held at 0 V |
| `band0` to `band4`, `trim0` to `trim5`, `en` | DC levels from the set-up runs |
| `coilp`, `coiln` | `coil_pi`, centre tap at vdd |
| `clk_out` | 150 fF |
| `fb`, `ph0`, `ph1`, `bbpd_out` | one `buf_1` each, as the logic's inputs |

Only the toggling line has a standard-cell driver. The static lines come
from DC sources, which saves 254 transistors. A line held at a rail carries
nothing at the offsets measured.

The run lasts 155 ns at `trap` with an 8.33 ps maximum step (50 points a
2.4 GHz cycle). It uses the KLU solver and saves only the nine vectors that it
writes. The tank starts from a 1 mV kick and the ring supply from the
regulator's settled output at the chosen code.

## Set-up

The bench shares no results with other benches and finds its own codes in
four short runs before the main one. None of them measures a figure that a
row judges.

- Ring window. The injection buffer, the ring and the first TSPC stage run
  from a supply ramp of 0.7 to 1.7 V over 400 ns, injected at 2.4 GHz with the
  tank's swing (0.55 V a side through 140 Ω). Every 10 ns window in which
  both `d3` and the ring node run at 800 MHz (mean within 1%, every period
  within 3%) counts as locked. The longest run of locked windows gives the
  window of vreg and the ring's current at its middle.
- Regulator law. The bias and the regulator, loaded by a resistor that draws
  the ring's current at the middle of the window, give vreg at all 64 codes
  from operating points. The code nearest the middle of the window is used.
- Band. The whole top runs 8 ns at band 0 and 8 ns at band 31, each from its
  own operating point, and the tank frequency is counted from 4 to 8 ns. The
  coarse units are equal, so 1/f² is taken as linear in the band, and the band
  nearest 2.4 GHz is used. `ref` is held low through the same `buf_2` as in
  the main run. Tied straight to a source, it sent the operating point at tt
  into gmin stepping, which took a third of each run's CPU time.

The trim found this way lies inside the ring's lock range, but it is not the
centre of the plateau that the logic's trim search would find. The main run
checks that `d3` and the ring node divide the carrier by three over their
last 64 periods, that `fb` divides it by 24 over its last 8, and that
`clk_out` peaks at the tank's frequency. The bench fails if any of these
does not hold.

## Measurement

The spectrum is taken of `clk_out` over the last 150 ns of the run, which is
7.5 periods of the toggle. The record is resampled every 4 ps by cubic
interpolation through the four nearest simulator points, because linear
interpolation leaves an error that follows the step pattern, and the step
pattern repeats with the reference edges. A four-term Blackman-Harris window
is applied before the FFT.

- The bins are 6.67 MHz wide, so the sidebands lie 7.5 and 15 bins from the
  carrier.
- The window's main lobe spans 4 bins either side and its sidelobes are at
  −92 dB or lower.
- Carrier and sidebands are each the power summed over the 7 bins nearest
  their frequency, which holds all but −45 dB of a main lobe wherever the tone
  falls between bins, so no scalloping correction is needed.
- The bands around 50 and 100 MHz (about 30 to 70 and 80 to 120 MHz) do not
  overlap, and their nearest bins lie at least 4 bins from the carrier, outside
  its main lobe, where its leakage is below −92 dBc.
- 150 ns is the shortest record that keeps that distance. The measurement
  refuses a shorter one, and `tests/test_spur.py` checks that 145 ns fails.
- A clean carrier sampled on uneven 5 to 8 ps steps reads below −90 dBc at
  both offsets (`tests/test_spur.py`), which leaves more than 30 dB of range
  below the −58 dBc that the plan expects.

The carrier frequency comes from the peak bin, refined by a parabola through
the three bins around it in dB. Each figure is the worse of the lower and
upper sideband. The same measurement of the tank's differential voltage is
printed as a cross-check.

The fine step is measured from the tank's rising zero crossings. Each 10 ns
stretch between line edges, less 1 ns after the edge, gives a mean frequency,
and each stretch is compared with the mean of its two neighbours so that a
drift linear in time cancels. Square FM by a step Δf at 50 MHz gives a first
sideband of 20·log10(Δf / (π · 50 MHz)), which is −58 dBc for the planned
200 kHz step.

## Start of the record

The record starts 5 ns into the run. We checked this on the 185 ns run of
the earlier version of the bench at tt (`signoff sim`, the current blocks,
trim code 28, band 18). At 5 ns the tank had grown from its kick to 1.05 V
peak, against 1.09 V at 10 ns and 1.07 V at the end. The regulator output
overshot to 1.19 V at 2 ns and was back within 1 mV of its final 1.153 V
after about 60 ns, so the new record contains that recovery. Read over its
old record and over the new one, that run gave these figures.

| Figure at tt | 25 to 185 ns | 5 to 155 ns |
|---|---|---|
| Carrier | 2.40647 GHz | 2.40639 GHz |
| Fine step | 186.80 kHz | 186.78 kHz |
| Spur at 50 MHz, lower and upper | −58.36, −58.37 dBc | −58.43, −58.43 dBc |
| Spur at 100 MHz, lower and upper | −85.44, −85.49 dBc | −84.87, −84.60 dBc |

The 50 MHz figure moves by 0.07 dB. The 100 MHz figure moves by 0.8 dB, which
is within the scatter of the simulator's own error at that offset (see below).

The bench checks at every corner that the tank's rms swing over the first
20 ns of the record lies within 5% of that over the last 20 ns, and fails
otherwise.

## Time step and solver

The first column below is the run of the earlier version named above. Its
main deck was then rerun by hand with the same codes, first on KLU with the
short save list at 8 ps and then also at 8.33 ps. All three are read over the
old record from 25 to 185 ns.

| Figure at tt | Sparse, 8 ps | KLU, 8 ps | KLU, 8.33 ps |
|---|---|---|---|
| Carrier | 2.40647 GHz | 2.40647 GHz | 2.40623 GHz |
| Fine step | 186.80 kHz | 186.80 kHz | 183.96 kHz |
| Spur at 50 MHz, lower and upper | −58.36, −58.37 dBc | −58.36, −58.37 dBc | −58.68, −58.67 dBc |
| Spur at 100 MHz, lower and upper | −85.44, −85.49 dBc | −85.44, −85.49 dBc | −82.39, −82.63 dBc |
| CPU time of the run | 466 s | 340 s | 336 s |

KLU and the short save list leave every figure unchanged to 0.01 dB and take
27% less CPU time. The 8.33 ps step moves the 50 MHz figure by 0.3 dB, which
is small against its 13 dB margin to the stretch limit.

The 100 MHz figure rises by 3 dB for a 4% longer step, so it is set by the
simulator's own error near the reference edges rather than by the circuit,
and it reads high. The row is judged on that pessimistic figure, which stays
about 40 dB inside its limit. A finer step was not rerun on the current
blocks. A 4 ps step stopped at 36 ns with a time step too small
(`doc/simulator.md`).

## Figures

| Figure | Unit | Meaning |
|---|---|---|
| `spur50_dbc`, `spur100_dbc` | dBc | worse sideband of `clk_out` at 50 and 100 MHz offset (rows `spur_50m` and `spur_100m`) |
| `spur50_lower_dbc`, `spur50_upper_dbc`, `spur100_lower_dbc`, `spur100_upper_dbc` | dBc | each sideband of `clk_out` |
| `tank_spur50_dbc`, `tank_spur100_dbc` and their sidebands | dBc | the same on the tank |
| `carrier_ghz` | GHz | carrier of `clk_out` |
| `fine_step_khz` | kHz | frequency step of the toggling unit, positive when a high line raises the frequency |
| `trim_code`, `trim_vreg`, `band` | | codes from the set-up runs, and the regulator output at the trim code |
| `cpu_s` | s | CPU time of the bench's own simulations |

## Results

From the CI run named in the README, on the schematic, with the trim search
of `benches/trim.py` (its ring deck carries the top level's wire loads on
`inj`, `d3` and `ph0`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim code, vreg | 34, 1.1659 V | 42, 1.3079 V | 25, 1.0426 V |
| Band | 18 | 27 | 7 |
| Carrier | 2.39807 GHz | 2.40174 GHz | 2.39681 GHz |
| Fine step | 190.11 kHz | 188.61 kHz | 180.61 kHz |
| Spur at 50 MHz, lower and upper | -58.41, -58.43 dBc | -58.44, -58.46 dBc | -59.03, -58.99 dBc |
| Spur at 100 MHz, lower and upper | -82.64, -82.03 dBc | -78.88, -80.09 dBc | -81.86, -82.30 dBc |
| Tank spur at 50 and 100 MHz | -58.28, -81.17 dBc | -58.28, -79.68 dBc | -58.81, -80.91 dBc |
| CPU time of the bench (`cpu_s`) | 273.2 s | 269.6 s | 344.2 s |

Both rows and both stretch rows are met at every corner. In the bench's
development runs, square FM by the measured fine step alone came within
0.3 dB of the measured 50 MHz spur at every corner, so the fine step is its
source.

The shorter record, the 8.33 ps step and the KLU solver cut the bench from
570 to 662 CPU seconds a corner in the CI run before them to 390 to 416 s in
this one.

## Limits of the bench

- The loop is open, so the carrier sits where the band rule and code 64 put
  it, and `fb` runs at a 24th of it rather than at exactly 100 MHz. The
  carrier lay within 7 MHz of 2.4 GHz at every corner, so `fb` ran within
  0.3 MHz of 100 MHz, far inside one bin, and the divider's and the
  reference's contributions fall in the same band, as they would in lock.
- The reference reaches the IP through a standard cell from an ideal supply,
  and the IP's own supply is ideal. Spurs carried by a shared supply or the
  substrate are not part of this bench.
- The bench costs 6.5 to 6.9 CPU minutes a corner against the six minutes
  planned for it. The whole top runs at 1.6 to 2.3 CPU seconds per nanosecond,
  and the record cannot be shorter than 150 ns with this window. At ff the
  trim search takes 69 s, and the operating point of every whole-top run
  falls back to gmin stepping, which costs about 6 to 8 s a run.
