# Loop preset from the fit's band sat at fine code 7

The first loop bench on the `model` bench's block fits took the fit's band
and preset as they came. At tt the fit had read bands 19 to 21 only, and
2.4 GHz lay 11 MHz under band 19 at 64 fine units, so it chose band 19 with
preset 7. The settling and in-lock runs then drove the code to the bottom of
the bank, and the sigma-delta's assertion ("sdm input above 2") fired at every
edge (`signoff sim signoff/pecsamp.toml loop --corner tt`, schematic).

The fix: the loop bench reads the preset on the whole analog top in one
tuning run at the fit's band, and moves one band and reads again when the
preset falls outside codes 24 to 104, which leave room for Kp and the
integral on both sides. The fit's DCO deck lacks the regulator and the rest
of the top, so its preset can lie a few units from the top's in any case.
