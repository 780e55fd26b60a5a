# DCO phase noise from vbn, hidden by the noise estimate's sign rule

The noise estimate (`model/noise.py`) reads each device's noise into `tp`,
into `tn` and into both, and takes the sign of one side against the other
from the cross term. It put that sign on whichever side had the smaller total
over the cycle. For the tail's noise, and for the bias noise that the tail
mirrors, one side carries almost nothing at the bias points where its device
of the pair is off. There the cross term is rounding, its sign came out at
random, and it flipped the large side. The weighted mean over the cycle then
partly cancelled, so the bias part of the DCO's phase noise read 4 to 5 dB low,
and by a different amount at each offset (the "notches" between 20 kHz and
2 MHz that the earlier results mentioned).

The sign now goes on the smaller side at each bias point and frequency, with
a test in `tests/test_noise.py`. Read again with the new rule, the noise run of
the CI of fcc5f5c gives −103.2 dBc/Hz at 1 MHz for the free-running DCO, not
the −108.4 dBc/Hz that it printed, so its `rj` of 0.58 ps was not a valid
estimate. The `noise` bench with this session's bias and tail, before the fix
below, gave −105.2 dBc/Hz, a tracking bandwidth of 0.43 MHz and 2.51 ps
(`signoff sim signoff/pecsamp.toml noise --corner tt`, schematic).

Cause: `vbn` carries the bias core's noise, about 64 nV/√Hz at 1 MHz (`.noise`
of the bias block alone at tt), mostly from the core's diode `xmn1`. The
tail's mirror turns it into current, and the tail's current sets the swing.

Fix: the tail's gate now takes `vbn` through 200 kΩ, with 10 pF of MIM beside
the mirror's own gate capacitance (`spice/dco_core.sp`), which cuts `vbn`'s
noise above about 40 kHz. The same bench then gives −121.2 dBc/Hz at 1 MHz,
1.22 MHz of bandwidth and 0.29 ps. The tail takes about 20 µs to turn on,
inside the sequencer's 40 µs power wait.
