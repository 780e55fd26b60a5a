# Widening the bank raised ff's fine step above 300 kHz

With the itemised wire estimate (`dco-wire-estimate.md`) the first widened
bank kept the 24 µm switch, shrank the fixed halves to 18.29 µm and grew the
coarse unit to 5.64 µm. Both margin rows were met, but the largest fine step
at ff read 306.3 kHz against the specification's 300 kHz. The figures below
are hand runs of the `dco` bench's decks on copies of the cells, with
signoff's ngspice settings (schematic, not committed). The top at ss is band
31 at fine 128 and the bottom at ff band 0 at fine 0. The span in band steps
is taken at bands 0 and 30 at ss, and the fine step is the bench's code sweep
at ff's band 31.

| Fixed halves (µm) | Unit (µm) | Switch (µm) | Top at ss (GHz) | Bottom at ff (GHz) | Span at ss, bands 0 and 30 (band steps) | Fine step at ff (kHz) |
|---|---|---|---|---|---|---|
| 18.29 | 5.64 | 24 | 2.4904 | 2.3074 | 1.481, 1.467 | 306.3 |
| 18.29 | 5.64 | 20 | 2.5053 | 2.3093 | 1.425, 1.426 | 302.1 |
| 18.29 | 5.64 | 16 | 2.5209 | 2.3110 | 1.373, 1.389 | 298.0 |
| 18.60 | 5.40 | 16 | 2.4914 | 2.3259 | 1.515, 1.536 | 277.0 |
| 18.55 | 5.52 | 16 | 2.4956 | 2.3122 | 1.438, 1.465 | 281.3 |
| 18.58 | 5.52 | 16 | 2.4926 | 2.3104 | 1.439, 1.464 | 280.1 |

Cause: the fine step at ff's band 31 grows much faster than the cube of the
frequency that a fixed varactor step gives. Raising that band from 2.7086 to
2.7685 GHz (fixed halves from 18.81 to 18.29 µm, 24 µm switch) took its
span from 34.0 to 38.8 MHz in the same hand runs, where the cube gives
36.3 MHz. The off units are part of it. Every unit is off at band 31, where
each plate carries the switch's junction. With a 16 µm switch the same band ran at 2.7944 GHz with a span of
36.4 MHz, 9% less for its frequency. The step is also the other end of a
trade with ss's span in band steps, which the band-search residual needs
(58.8 of 64 at ss), so a smaller varactor alone could not serve.

Fix: the 16 µm switch adds range, because it takes capacitance off the top
band, and that range goes into a smaller unit for a larger span in band
steps. The rows of the table are at the nominal wire figures. With the
estimate scaled to the corner (`dco-wire-estimate.md`) the unit is 5.59 µm
and the fixed halves 18.49 µm, and the `dco` bench reads 275.3 kHz at ff and
1.402 band steps at ss (`signoff sim signoff/pecsamp.toml dco --corner ff`
and `--corner ss`, schematic). The smaller switch lowers the bank's Q at band
0, where the swing at ss went from 0.821 to 0.775 V and the start-up loop
gain from 2.10 to 2.01.
