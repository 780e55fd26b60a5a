# The DCO's range lost its margin to an itemised wire estimate

The tank's wire loads were 52 fF a side of round figures (15 fF in
`dco_core`, 30 fF in `dco_coarse`, 5 fF in `dco_fine` and 2 fF in
`outbuf`), with no MIM bottom plate and no routing across the banks. At ss
the top band read 2.4808 GHz, under the 2.4846 GHz that keeps 1% of margin
above the specification's 2.46 GHz (`dco_high_margin`), and at ff the bottom
read 2.3121 GHz against 2.3166 GHz (`dco_low_margin`), only 0.2% inside it
(the `dco` bench of the CI run of c3e0c9e, schematic).

## Attempt 1, the estimate on the old bank

We replaced the round figures with the itemised estimate of `doc/dco.md`
(bottom plates, the tank rails across the coarse row, the fine rails, the
pair, the routes to both buffers and the run to the coil port), at the kit's
nominal figures, and split the fixed capacitor into two halves facing
opposite ways, so each tank node carries one bottom plate. The other sizes
stayed as they were. Hand runs of the `dco` bench's decks at band 31, fine
128 and band 0, fine 0, on copies of the cells with signoff's ngspice
settings (schematic, not committed):

| Figure | 52 fF a side | Itemised estimate |
|---|---|---|
| Top at ss (GHz) | 2.4808 | 2.4416 |
| Bottom at ss (GHz) | 2.0526 | 2.0346 |
| Top at ff (GHz) | 2.7437 | 2.7086 |
| Bottom at ff (GHz) | 2.3121 | 2.2918 |

The first column equals the CI run's. The estimate adds about 65 fF of
differential capacitance at ss's top band. Three parts carry most of it. The
fine rails grew from 20 to 76 fF (the 40 µm couplers' bottom plates, the
met2 rails and 130 gate taps), and through the 3.2 pF couplers the tank sees
most of that. Each off coarse unit has a bottom plate on each of its plates,
which adds to the off unit's series capacitance at the top of a band only.
The two fixed halves are 12 fF larger at ss than the single capacitor of the
same drawn area, because the kit's MIM model widens each edge
(`sw_cap_mim_dw`). The ratio of ss's top to ff's bottom fell from 1.073 to
1.065, against the 1.0725 that 1% at both ends needs, so the bank had to
widen, not only move.

## Attempt 2, a wider bank at nominal wire figures

With the fixed halves at 18.58 µm, the unit at 5.52 µm and a 16 µm switch
(the 24 µm switch failed the fine step, `dco-fine-step-ff.md`), every `dco`
row and both margin rows were met, with 2.4925 GHz at ss's top and
2.3104 GHz at ff's bottom (`signoff sim signoff/pecsamp.toml dco --corner
ss` and `--corner ff` on that tree, schematic). The wire figures were the
nominal ones at every corner, although ss and ff run the kit's high and low
capacitors. Scaled by the kit's field-oxide capacitance factor `sw_fox_cap`
(1.19 and 0.81), the same cells read 2.4819 GHz at ss's top and 2.3173 GHz
at ff's bottom, and both margin rows failed (hand runs as above).

## Attempt 3, taken

Every item of the estimate now carries `sw_fox_cap`, and the bank widened
again: fixed halves of 18.49 µm and units of 5.59 µm, with the 16 µm switch
and the varactors as before. The `dco` bench reads 2.4901 GHz at ss's top
and 2.3129 GHz at ff's bottom, a ratio of 1.0766, with every row met at tt,
ss and ff (`signoff sim signoff/pecsamp.toml dco --corner CORNER`,
schematic). The cost is the span in band steps at ss (1.516 to 1.402) and
the band-search residual there (57.4 to 59.5 of 64 steps).
