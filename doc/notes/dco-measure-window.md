# DCO measurement window overran the run at band 0

The first bench ran every code for 60 ns and measured 100 cycles from 15 ns.
At band 0 the DCO runs at 2.20 GHz, so the 101st crossing fell after the end
of the run and the measure failed. Each measure is now preset to a sentinel
and checked after the run, and the run is 65 ns long, which holds the window
at the lowest band.
