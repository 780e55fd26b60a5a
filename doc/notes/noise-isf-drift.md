# Impulse sensitivity lost in the DCO's drift

The first version of the `noise` bench fitted one drift polynomial (order 2)
and one step per kick to every zero crossing of the kicked transient. The DCO
drifted from 2.388 to 2.399 GHz over the 108 ns run while vreg sank from 1.21
to 1.17 V as the regulator took up the running ring's load, and that drift is
not a smooth polynomial. The fit left 177 fs rms of misfit and the 20 steps came out
as a ramp with the kick number (+0.0010 to −0.0008 rad/fC) rather than as a
function of phase. Its large mean turned the bias flicker noise into a DCO
phase noise of −94 dBc/Hz at 1 MHz, which was an artefact.

Each kick is now fitted on its own, with one slope and a step through the
settled crossings on either side of it (`isf_from_crossings` in
`model/noise.py`). On the same waveform this gave a clean sinusoid of about
±0.00023 rad/fC with misfits mostly under 20 fs, and the kick charge was
doubled to 60 fC to lift the steps further above the misfit.
