# DCO and output buffer

The DCO is an NMOS cross-coupled pair on the 2 nH differential coil, with a
mirrored tail source, a 5-bit coarse bank of MIM capacitors and a 128-unit
thermometer fine bank of MOS varactors with two dither units. The coil sits
outside the IP and its centre tap is tied to vdd, so both tank nodes rest at
vdd and swing about it. Two buffers load the tank: the output buffer, which
drives the ADC's 150 fF, and the injection buffer of the divide-by-three. The
ports are those of `doc/blocks.md`. A higher band, fine or dither code raises
the frequency.

The tank swings about 1.1 V peak differential at 2.4 GHz, above the 0.8 V of
the first budget, which assumed a bank Q of 50. We keep the swing for its
phase noise and set the levels around it so that no
1.8 V device on the tank sees more than 1.95 V across its gate oxide (SKY130
device details, 1.8 V NMOS FET, operating voltages).

## Core

| Device | Size | Note |
|---|---|---|
| Pair `xm1`, `xm2` | `nfet_01v8`, W = 100 µm, L = 0.15 µm, 10 fingers | 21 mS a device at ss with 2.5 mA each |
| Tail `xm3` | `nfet_01v8`, W = 445 µm, L = 1 µm, 45 fingers | mirrors `vbn` at 10 µA/µm, about 4.95 mA |
| Enable `xm4` to `xm7` | minimum devices | `en` low opens the mirror and grounds the tail gate |

The pair sits in an isolated p-well whose body is tied to the tail. A gate at
the top of the swing would otherwise see 2.5 V against a substrate at vss at
ff. The well's junction to the deep n-well is a fixed 150 fF capacitor to vdd.

## Coarse bank

A fixed 26.6 × 26.6 µm MIM capacitor (1.42 pF at typical) across the tank sets
the top of the range. Below it sit 31 equal units, and bit k switches 2^k of
them, so every band step is the same unit and the bank is monotonic.

| Part | Size | Note |
|---|---|---|
| Unit capacitors | two `cap_mim_m3_1` of 5.53 × 5.53 µm | 61 fF each at typical, one from each tank node to its plate |
| Unit switch | `nfet_01v8`, W = 24 µm, L = 0.15 µm, 4 fingers | joins the two plates |
| Plate bias | two `res_high_po` 0.35 × 100 µm, about 115 kΩ | from each plate to the bit's bias line |
| Switch driver | inverter on `vsw` | drives the switch gates to 0.9 vdd when the bit is 0 |
| Bias driver | inverter on `vhalf` | holds the bias line at vdd/2 when the bit is 1, at vss when it is 0 |
| `vsw`, `vhalf` | `res_high_po` dividers with MIM decoupling | 15 µA and 8 µA |

An off unit (bit high) holds its plates at vdd/2, so they swing about mid-rail
against a gate at vss, and its junctions stay reverse biased. An on unit's
plates sit at vss, but the tank's common-mode ripple takes them about 50 mV
below it. The on switch is therefore driven to 0.9 vdd rather than vdd, which
keeps its oxide below 1.75 V at ff for a tenth less gate drive.

A band change moves the plates through the 115 kΩ bias resistors, with a time
constant of about 8 ns against some 70 fF a plate, well inside the band
search's 640 ns counts.

## Fine bank

The varactors hang on two rails, `fp` and `fn`, that are AC-coupled from the
tank through 40 × 40 µm MIM capacitors (3.2 pF at typical) and held at vdd/2
through 230 kΩ. Each unit is two `nfet_01v8` of W = 0.42 µm and L = 0.36 µm,
with the gate on a rail and source and drain on the unit's line. A low line
lets the channel invert for most of the cycle, and a high line keeps it
depleted, so a high line removes capacitance. The 128 thermometer units and
the two dither units are identical.

The rails swing about vdd/2 with nearly the full tank swing, so a gate stays
within 1.75 V of its line and of the substrate at every corner. The coupling
takes part of each unit's step, which a longer varactor (0.36 µm against
0.3 µm) makes up. The rails recover from a line change through 230 kΩ and
3.2 pF, a time constant of about 0.7 µs, so the dither's charge on them
settles to a steady offset instead of a kick at the reference rate.

## Output buffer

The tank rests at vdd, so the buffer is AC-coupled. Two 100 fF MIM
capacitors take `tp` and `tn` onto an NMOS pair (W = 4 µm, L = 0.15 µm)
biased at 0.8 vdd through 40 kΩ. The pair's p-well is isolated and tied to its
tail, because its gates reach about 2 V. A 60 µm tail on `vbn` carries 600 µA
into 1.5 kΩ loads, which swing about 0.9 V. Each CML output is coupled (50 fF)
into an inverter with a 50 kΩ feedback resistor that rests at its own trip
point, so the duty cycle holds as the corner moves the threshold. The `xp`
side drives an 8/20 µm inverter and a 26/66 µm last stage onto `clk_out`, in
phase with `tp`. The `xn` side drives a copy of the 8/20 µm inverter, so both
tank nodes carry the same load.

## Frequency plan

The cap_mim_m3_1 moves by about ±11% between its corners and dominates the
tank, so every band moves by about 6% from tt to either extreme, and more at
the bottom of the range than at the top. Each switched unit is a fixed
capacitance, so both the band step and the fine step grow with the cube of the
frequency. Two rows pull against each other:

- the fine span in band steps is smallest at ss, where the MIM band step is
  largest against the varactor step;
- the fine step is largest at ff in band 31, the highest frequency of any
  corner.

The fixed capacitor, the unit capacitor and the varactor length set the range
so that ff still reaches down to 2.32 GHz and ss up to 2.49 GHz, with the span
at ss 8% and the step at ff 6% inside their limits.

## The `dco` bench

`benches/dco.py` runs the DCO cells with their real loads: the output buffer
into 150 fF, and the injection buffer into 17 fF, the input of `div3` (its
100 fF coupling capacitor in series with the three load gates). With the ring
itself in place of the capacitor every figure at tt came out the same, for 8%
more CPU (`signoff sim signoff/pecsamp.toml dco --corner tt`, both forms).
`vbn` comes from the `bias` block. The injection buffer runs from a 1.2 V
bench supply through 1 Ω rather than the regulator, because its input
impedance barely moves with `vreg`. Every code line is driven through 2 kΩ, an estimate of a standard
cell's output resistance.

Each setting is its own transient from its own operating point, so the
plates and rails start settled. A 100 ps current pulse across the tank starts
the oscillation at about two thirds of its swing. The run settles for 1 ns
and is measured over the next 2 ns (6 ns for the two dither settings), with
trap steps of 8 ps. A 2 ns window holds four cycles of the lowest band at ss,
which is the least that gives a frequency from four rising crossings. A run
from a 1 mV kick at band 0 and fine 0, the lowest tank Q, gives the start-up
figures. It goes first in the deck that starts at band 0, and the kick is
then raised for the settings.

The bench runs 70 transients in four ngspice decks, two at a time, each in
its own process:

- the 64 band ends, split in order into two decks of about equal cost, with
  the start-up run counted as about two settings (bands 0 to 15 with the
  start-up, and 15 to 31);
- then, because they need the band table, the three codes of the sweep in
  one deck and the two dither settings in the other.

Every setting starts from its own operating point, so the split moves no
figure. Each deck adds one ngspice start to the CPU time. Three decks side by
side gave the same figures, but in CI, with every other bench running, each
process then took more CPU time (`DECKS` in `benches/dco.py`).

The swing is still settling in the window, because the kick starts it below
its final level, and the frequency follows the swing. A printed frequency
therefore belongs to this settle time and window. The band table and the
code sweep use the same pair, which lets the sweep take its end codes from
the band runs. The dither step compares two runs with the same window.

| Figure | Definition |
|---|---|
| `fmin_ghz`, `fmax_ghz` | lowest and highest frequency over every band at fine 0 and fine 128 |
| `overlap_pct` | smallest of f(b, 128) − f(b+1, 0) over the wider span of bands b and b+1, in percent |
| `fine_span_steps` | smallest of span(b) over the band step from b to b+1, the step being the mean of the steps at fine 0 and at fine 128 |
| `fine_step_khz` | largest change per fine unit: each band's span over 128, and the steepest point of a parabola through the 5-code sweep (0 to 128 by 32) at the band with the widest span |
| `dither_step_khz`, `dither_ratio` | half the change from no dither unit to both, at the band and code nearest 2.4 GHz, and its ratio to that band's fine step |
| `band_2g4`, `fine_2g4`, `fine_step_2g4_khz` | the band whose span holds 2.4 GHz nearest its middle code, the code (to 8 units) and the band's mean fine step |
| `search_residual_steps` | at that band, half the larger band step to a neighbour plus 2.4 GHz / (8 · 192), in fine steps, plus the acquisition gear's Kp of 8; it must stay within half the bank (64) |
| `amplitude_v` | peak differential swing at 2.4 GHz, with `amplitude_min_v` and `amplitude_max_v` over every band |
| `current_ma`, `power_mw` | DCO supply at 2.4 GHz, through the coil's centre tap and the cells' vdd |
| `gm_ms` | smaller gm of the pair at the operating point of band 0 |
| `startup_margin` | gm Rp / 2, with Rp from the envelope's growth rate s = (gm/2 − 1/Rp) / 2C after a 1 mV kick and C from the frequency and the 2 nH coil |
| `startup_ns` | time from the kick to 90% of the settled swing |
| `oxide_max_v` | largest of abs(Vgs), abs(Vgd) and abs(Vgb) over every measured window, of the pair, the tail, a switch of each bit, the varactors on lines 0, 127 and both dither lines, the output buffer's pair and the injection buffer's input devices; a comment names the device |
| `oxide_injbuf_v` | the same, of the injection buffer's input devices alone |
| `outbuf_power_mw`, `outbuf_rise_ps`, `outbuf_fall_ps`, `outbuf_duty_pct` | output buffer supply, 10 to 90% edges and duty cycle at vdd/2 on `clk_out`, at 2.4 GHz |

A run fails when a record holds fewer than four crossings, a probed node or
vector is missing, or ngspice reports an error.

## Results

All figures are from the schematic, with junction areas and estimated wire
loads, in the `dco` bench (`signoff sim signoff/pecsamp.toml dco --corner
CORNER`) at each corner. Every row of the specification on the DCO is met at
every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency (GHz), at most 2.34 | 2.1795 | 2.0509 | 2.3208 |
| Highest frequency (GHz), at least 2.46 | 2.6221 | 2.4885 | 2.7646 |
| Smallest band overlap (%), at least 25 | 43.1 | 31.2 | 52.0 |
| Largest fine step (kHz), at most 300 | 238.3 | 199.6 | 282.6 |
| Smallest fine span (band steps), at least 1.33 | 1.753 | 1.447 | 2.086 |
| Largest gate-oxide voltage (V), at most 1.95 | 1.654 | 1.579 | 1.736 |
| Largest band step (MHz) | 16.94 | 17.06 | 16.74 |
| Band nearest 2.4 GHz | 17 | 26 | 6 |
| Fine code there | 96 | 96 | 64 |
| Fine step there (kHz) | 189.8 | 180.2 | 198.1 |
| Dither step there (kHz) | 189.2 | 179.1 | 194.2 |
| Dither step over fine step | 0.997 | 0.994 | 0.980 |
| Band-search residual plus Kp (fine steps), at most 64 | 51.7 | 60.1 | 44.9 |
| Swing at 2.4 GHz (V, peak differential) | 1.083 | 1.133 | 1.070 |
| Smallest swing, any band (V) | 0.847 | 0.757 | 0.985 |
| Largest swing, any band (V) | 1.224 | 1.174 | 1.296 |
| DCO current at 2.4 GHz (mA) | 5.002 | 5.311 | 4.866 |
| DCO power at 2.4 GHz (mW) | 9.00 | 9.08 | 9.20 |
| Pair gm at band 0 (mS) | 23.94 | 21.54 | 33.07 |
| Start-up loop gain gm Rp / 2 at band 0 | 2.47 | 2.12 | 3.20 |
| Build-up to 90% from 1 mV (ns) | 7.99 | 9.94 | 5.56 |
| Output buffer power (mW) | 4.54 | 4.22 | 4.91 |
| clk_out rise, 10 to 90% (ps) | 48.8 | 60.6 | 40.2 |
| clk_out fall, 90 to 10% (ps) | 41.5 | 52.7 | 33.7 |
| clk_out duty cycle (%) | 50.98 | 50.82 | 50.94 |
| Injection buffer input oxide (V) | 1.145 | 1.147 | 1.139 |
| CPU time of the bench, three decks side by side (s) | 288.2 | 296.1 | 393.1 |
| Wall time of the bench, three decks side by side (s) | 102 | 107 | 139 |

The sweep at band 31 lies within 11 kHz (tt), 9 kHz (ss) and 22 kHz (ff) of
its parabola, about a tenth of a fine step, so five codes fix the slope well
inside the row's margin.

The largest gate-oxide voltage of each device on the tank, over every
measured window of the bench:

| Device | tt (V) | ss (V) | ff (V) |
|---|---|---|---|
| Pair `xm1` | 1.296 | 1.271 | 1.328 |
| Pair `xm2` | 1.291 | 1.277 | 1.331 |
| Tail `xm3` | 0.880 | 0.902 | 0.866 |
| Coarse switches | 1.654 | 1.565 | 1.736 |
| Fine varactors | 1.517 | 1.446 | 1.584 |
| Output buffer pair `xm1` | 1.463 | 1.579 | 1.340 |
| Output buffer pair `xm2` | 1.465 | 1.577 | 1.340 |
| Injection buffer `xnp` | 1.145 | 1.147 | 1.137 |
| Injection buffer `xpp` | 1.123 | 1.094 | 1.124 |
| Injection buffer dummy `xnn` | 1.145 | 1.145 | 1.139 |
| Injection buffer dummy `xpn` | 1.114 | 1.070 | 1.126 |

The output buffer's input pair sets the largest oxide voltage at ss, and the
on coarse switches set it at tt and ff. The injection buffer stays below
1.15 V. The swing is still growing in the window, so these voltages are read
before it has fully settled.

The loop bench tunes the DCO itself. Near 2.4 GHz it will find a fine step of
180 to 198 kHz, and the band search's worst residual plus the acquisition
kick comes to 60 of the 64 steps available at ss.

The CPU time of the bench moves with the machine's load, and these runs
shared the machine at a load average of 3 to 7. It also grows when the
three decks run side by side, because each ngspice process then runs slower
on this machine. Three runs at tt took 288, 301 and 344 s of CPU and 102 to
122 s of wall time, the most at the highest load. On a quiet machine the
bench took 228 s of CPU and 83 s of wall time with three decks, and 233 s and
123 s with two, at tt with `div3` replaced by its input capacitance. At ff every operating
point falls back to gmin stepping (the notes in the ngspice logs of the ff
run), which adds to the cost of each of the 70 transients there.

Not run yet: mismatch, the crossings of supply and temperature, and the
tank on the regulator's own `vreg`. The phase noise is the noise bench's.
