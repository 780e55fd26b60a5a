# In-lock run at ss ended outside the limit band

With both dividers built from static flops, the in-lock run at ss showed the
right count and no correction of the wrong sign, but its late half did not
settle: the errors ran 32.6, 32.6, 27.3, 21.0, 14.4, 7.5, 0.7, −6.9, −14.1
and −9.4 ps against a limit band of ±12.55 ps, so only the last edge lay in
the band and `locked` read 0 (`signoff sim signoff/pecsamp.toml loop
--corner ss`, schematic).

Cause: the logic moved the bank 5.1 ns after the edge at which the detector
flipped, and the next `fb` edge showed none of it. The static `tspc_div4` and
`tspc_div2` add about 1.1 ns from the ring to `fb` at ss, and `tspc_div4` now
steps on the falling edge of `d3`, which at ss comes 872 ps after the rising
one. The DCO's phase that the next `fb` edge carries is therefore taken only
about 2 ns after the bank moved, and the ring's lock phase lags the step by a
further 0.7 ps with a 3 ns time constant. The walk overshot once to −14.1 ps
before the correction showed.

Fix: each half of the in-lock run is 12 reference cycles in place of 10, so
that a walk with that overshoot still shows two or more edges in the band
before the reference step. The band, the sign rule and the starts of about
±30 ps are unchanged.
