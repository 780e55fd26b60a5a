# Ring held at two thirds of the input at ff

At ff the ring runs at 1.6 GHz, two thirds of the 2.4 GHz input, at most
codes from 43 to 63. On some of them the restorer drops every other cycle
and `d3` runs at exactly 800 MHz (codes 55, 57 to 59 and 61 to 63), so `fb`
has the right rate there. The logic's trim search, which sees only `fb` and
`ph[1:0]`, can then find a second plateau above the true one. These figures
come from a one-code walk across codes 40 to 63 at ff with the bench's own
deck (schematic, hand run, regulator as of the last runs).

The first classification of the `divider` bench missed it twice. It asked
for the ring within 0.2% of 1.6 GHz, while the held ring ran up to 0.2% off
over a 10 ns window, and for every interval within 10%, while the intervals
alternate between about 1.12 and 0.88 of a 1.6 GHz period (each pair is
three input cycles). The bench now takes the mean within 1% and every interval
within 25%.

The lock at two thirds needs the second harmonic of the injection. At ff and
code 52 (`vreg` 1.44 V), `inj` has a second harmonic 21 dB below its
fundamental and a high time of 48.4% of the cycle, and the load gates carry
the same ratio (one 100 ns run with `inj` and `g` recorded, with the earlier
regulator). A squarer, better centred `inj` would lower that harmonic by a
few dB at most, while the island spans about 20 codes, so we did not try it.

The ring was not mended, and neither was the trim range. The ss plateau runs
up to code 46, above the start of the ff island, so no common end of the
code range removes the island without cutting the ss plateau. The fixes that
remain are outside the ring's sizing:

- a regulator law whose top codes at ff stay below about 1.3 V while ss
  still reaches about 1.45 V;
- a ring whose rate depends less on process and temperature, so that the
  corners' plateaus sit closer together;
- a restorer that passes 1.6 GHz at every code, so that `fb` runs at twice
  its rate on the island and the trim search rejects those codes. This only
  makes the island visible and leaves it in place.

`island_codes` stays nonzero at ff until one of these is done.
