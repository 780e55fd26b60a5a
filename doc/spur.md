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
| `fine65` to `fine127`, `dith1` | held at 0 V |
| `band0` to `band4`, `trim0` to `trim5`, `en` | DC levels from the set-up runs |
| `coilp`, `coiln` | `coil_pi`, centre tap at vdd |
| `clk_out` | 150 fF |
| `fb`, `ph0`, `ph1`, `bbpd_out` | one `buf_1` each, as the logic's inputs |

Only the toggling line has a standard-cell driver. The static lines come
from DC sources, which saves 254 transistors. A line held at a rail carries
nothing at the offsets measured.

The run lasts 185 ns at `trap` with an 8 ps maximum step (52 points a
2.4 GHz cycle). The tank starts from a 1 mV kick and the ring supply from the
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
- Band. The whole top runs 12 ns at band 0 and 12 ns at band 31, each from its
  own operating point, and the tank frequency is counted from 5 to 12 ns. The
  coarse units are equal, so 1/f² is taken as linear in the band, and the band
  nearest 2.4 GHz is used.

The trim found this way lies inside the ring's lock range, but it is not the
centre of the plateau that the logic's trim search would find. The main run
checks that `d3` and the ring node divide the carrier by three over their
last 64 periods, that `fb` divides it by 24 over its last 8, and that
`clk_out` peaks at the tank's frequency. The bench fails if any of these
does not hold.

## Measurement

The spectrum is taken of `clk_out` over the last 160 ns of the run, which is
eight periods of the toggle. The record is resampled every 4 ps by cubic
interpolation through the four nearest simulator points, because linear
interpolation leaves an error that follows the step pattern, and the step
pattern repeats with the reference edges. A four-term Blackman-Harris window
is applied before the FFT.

- The bins are 6.25 MHz wide, so the sidebands lie 8 and 16 bins from the
  carrier.
- The window's main lobe spans 4 bins either side and its sidelobes are at
  −92 dB or lower.
- Carrier and sidebands are each the power summed over the 7 bins nearest
  their frequency, which holds all but −45 dB of a main lobe wherever the tone
  falls between bins, so no scalloping correction is needed.
- The bands around 50 and 100 MHz (31 to 69 and 81 to 119 MHz) do not overlap,
  and their nearest bins lie at least 4.5 bins from the carrier, where its
  leakage is below −92 dBc.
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

## Time step

The main deck of an earlier tt run of the bench (trim code 27, band 17, the
blocks of that moment) was rerun by hand with a 5 ps maximum step in place of
8 ps. A 4 ps step stopped at 36 ns with a time step too small
(`doc/notes/simulator-pitfalls.md`).

| Figure at tt | 8 ps | 5 ps |
|---|---|---|
| Carrier | 2.40003 GHz | 2.40181 GHz |
| Fine step | 12.54 kHz | 13.60 kHz |
| Spur at 50 MHz, lower and upper | −80.46, −80.48 dBc | −80.90, −80.94 dBc |
| Spur at 100 MHz, lower and upper | −84.24, −84.45 dBc | −93.91, −94.30 dBc |

The 50 MHz figure holds within 0.5 dB. The 100 MHz figure falls by about
10 dB with the finer step, so at 8 ps it is set by the simulator's own error
near the reference edges rather than by the circuit, and it reads high. The row
is judged on that pessimistic figure.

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

`signoff sim signoff/pecsamp.toml spur --corner CORNER -j 1`, one corner at a
time, on the schematic. The DCO, regulator and divider blocks were being
reworked while these runs were made, so the figures hold for the working
tree of that moment and will move with those blocks.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ring window | 1.088 to 1.225 V | 1.163 to 1.438 V | 1.000 to 1.088 V |
| Trim code, vreg | 28, 1.153 V | 36, 1.304 V | 20, 1.046 V |
| Band | 17 | 26 | 6 |
| Carrier | 2.40003 GHz | 2.39748 GHz | 2.40572 GHz |
| Fine step | 12.84 kHz | 25.78 kHz | 5.36 kHz |
| Spur at 50 MHz, lower and upper | −79.93, −80.03 dBc | −75.61, −75.92 dBc | −85.11, −85.47 dBc |
| Spur at 100 MHz, lower and upper | −84.53, −84.59 dBc | −84.26, −84.85 dBc | −81.90, −82.44 dBc |
| Tank spur at 50 and 100 MHz | −80.24, −82.51 dBc | −75.15, −82.28 dBc | −84.24, −80.66 dBc |
| CPU time of the set-up runs | 105 s | 139 s | 146 s |
| CPU time of the main run | 485 s | 448 s | 494 s |
| CPU time of the bench (`cpu_s`) | 590 s | 586 s | 639 s |

Both rows and both stretch rows are met at every corner. The fine step in
the current blocks is 5 to 26 kHz, well below the planned 200 kHz, and the
50 MHz spur follows it. Square FM by the measured step alone gives −81.8 dBc
at tt, −75.7 dBc at ss and −89.3 dBc at ff, so the fine step is the main
source at tt and ss. At ff the measured spur lies about 4 dB above that
level, so another path contributes there. It has not been traced. Scaled to
the planned 200 kHz step the ss figure becomes −57.8 dBc, which agrees with the
architecture's −58 dBc and still meets the specification's −42 dBc and its
stretch −45 dBc.

## Limits of the bench

- The loop is open, so the carrier sits where the band rule and code 64 put
  it, and `fb` runs at a 24th of it rather than at exactly 100 MHz. The
  carrier lay within 6 MHz of 2.4 GHz at every corner, so `fb` ran within
  0.25 MHz of 100 MHz, far inside one bin, and the divider's and the
  reference's contributions fall in the same band, as they would in lock.
- The reference reaches the IP through a standard cell from an ideal supply,
  and the IP's own supply is ideal. Spurs carried by a shared supply or the
  substrate are not part of this bench.
- The bench costs about 10 CPU minutes a corner against the six minutes
  planned for it. The main run alone takes about 8 minutes, because the whole
  top runs at 2.4 to 3 CPU seconds per nanosecond at an 8 ps step.
