# div3 lock range searched from a far bracket

The first lock-range search bisected between 2.4 GHz and a bracket 30% away.
In that version of `div3_tb.sp` (schematic, tt, vreg = 1.2 V) the ring also
settled at 1.68 GHz with `d3` at exactly fin/3, and
at 2.0 GHz it held a two-period pattern that averages fin/2.5. Both lay
outside the lock range around 2.4 GHz, and the bisection landed in the first
of them, so the low edge it gave was wrong.

The testbench now steps outward from 2.4 GHz in 5% steps until a run fails and
only then bisects, four times, between the last locked and the first failed
point. The same stepping is used for the vreg plateau, in 25 mV steps.
