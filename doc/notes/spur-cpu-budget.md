# Spur bench takes 1.6 to 1.8 times its CPU budget

The plan gave the spur bench 6 CPU minutes a corner for about 400 ns of the
whole analog top. The top runs at 2.4 to 3 CPU seconds per nanosecond of
transient at an 8 ps step (about 23,600 time points in 185 ns), so 400 ns
alone would take 16 to 20 minutes. The record was cut to the shortest that
the window allows (25 ns of start-up and 160 ns, eight periods of the
toggle), the static fine lines are held by DC sources rather than standard
cells, and the trim search moved to the ring alone and to operating points
of the regulator (see `spur-trim-walk.md`, now `benches/trim.py`). Later
the record was moved to start at 5 ns, once a swing check showed the tank
settled there, and cut to 150 ns; the step went to 8.33 ps (50 points a
cycle) and the solver to KLU with a short save list. The bench then took
339 s at tt, 383 s at ss and 433 s at ff in `signoff sim` on the schematic
(`doc/spur.md`), still over the plan's share at ff. A shorter record would
need a window with a narrower main lobe, and the Blackman-Harris window's 4
bins either side already fill the space between the carrier and the 50 MHz
sidebands.
