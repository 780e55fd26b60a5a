# Trim switches and supply ripple

A tap-select tree (126 NMOS switches in series with the amplifier input) carries no current, but it made the regulator the largest block in the ldo bench, which then ran at about 40 s of CPU per 100 ns of divider transient, far beyond the bench's budget.

The ladder was changed to six binary-weighted segments, each shorted by one switch. These switches carry the ladder current, so their on-resistance enters the ratio. With the trim inverters on vdd, supply ripple on the switch gates moved that resistance, and the ripple on vreg rose from -44 dB to -26 dB of the supply ripple at 1 MHz (AC, tt, 6 kohm load).

Fix: the trim inverters run from vdd through a 500 kohm and 10 pF filter, the LSB segment sits lowest so every switch stays below 1 V, and each segment is lengthened by its switch's typical on-resistance. With nfet switches of W = 4 um the step still ranged from 9.8 to 22.4 mV at ss, because the MSB switch sits near 1 V at code 31 and its on-resistance rises at low supply. The switches are now 16 to 64 um wide with a pfet beside the two upper ones, which gives steps of 12.3 to 12.8 mV at tt, 11.0 to 16.3 mV at ss and 10.0 to 13.1 mV at ff (DC sweep of all 64 codes with a 6 kohm load, hand run).
