# tspc_div4 stayed in reset at ss, 1.71 V, below about 100 °C

With the ring pulled in at its trimmed code and `div_reset` released,
`ph0` and `fb` never moved at ss, 1.71 V, −40 and 27 °C (codes 48 and 45,
`d3` high for 69.5 and 69.1% of its period), and `fb` ran at 80 MHz at
70 °C, so the loop could not lock there (`signoff sim
signoff/pecsamp.toml release --corner ss --at temp=T` on the cells of
c3e8bcf, schematic). At 1.89 V it divided. No bench read `fb` after a release below 125 °C at ss.

Cause: `x` in `div3` rises through the weak thick-oxide pull-up about
170 ps after `a1` falls but falls 50 ps after `a1` rises, so `d3 = not x`
was high for about 70% of its period. `tspc_div4`'s slaves, transparent in
the short low phase, charged their MIM-loaded nodes from a 0.64 µm
`master*_b` inverter through the transmission gate and reached only about
0.9 V before the keeper took them back (a hand run of the release bench's
deck at −40 °C with `x`, `a1` and the slave nodes recorded, same cells,
schematic).

Fix: `div3` drives `d3` through three stages, the first tripping low, with
4 fF kick loads on the two inner nodes, so `d3` is high for 46 to 54% of its
period at the 14 points of the release rows (same bench, schematic). The
`master*_b` inverters of `tspc_div4` are 1.26/0.64 µm in place of
0.64/0.42 µm, so the slave nodes charge faster in their phase.
`fb_release` and `fb_release_ss` hold at all 14 points.
