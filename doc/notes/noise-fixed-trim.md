# Fixed trim code lost the ring's lock

The `noise` bench first ran the ring at trim code 22, the middle of the
plateau that the loop bench had found at tt, and measured the ring's supply
sensitivity from the drift of `vreg` during the DCO transient. When the
regulator was redesigned, code 22 gave a `vreg` of 1.00 to 1.08 V and the ring
no longer divided the tank by three, so the bench stopped. The drift method
had also given the wrong sign (+2.7 ps per mV), because the tank and the
regulator were settling together while `vreg` moved.

The bench now runs its own trim sweep (every fourth code from 10 to 54, 30 ns
each, with the ring injected at the tank's swing), takes the middle of the
longest plateau, and fits the ring's delay behind the injection against
`vreg` across the plateau's codes. At tt this gave code 30 (plateau 26 to 34)
and −1.10 ps per mV, which has the sign expected of an injection-locked ring
whose supply is raised.
