# vref followed the supply with ss devices and low resistors

At the `ss_passives_low` crossing (ss devices, low resistors and capacitors,
125 °C) `vref` moved by 72.8 mV/V of supply between 1.71 and 1.89 V, against
the 50 mV/V of the `bias_line` row, and the replica's copies kept 0.10 V of
Vds − Vdsat at 1.71 V (`signoff sim benches/crossings.toml bias --corner
ss_passives_low`, schematic). tt, ss and ff met the row at 36.4, 43.4 and
34.5 mV/V.

Cause: the low resistors raise the PTAT current and the hot ss replica sits
highest, so the copies' drains come within about 0.4 V of the supply. The
mirror units (W = 4 µm, L = 2 µm) then sat near the saturation edge, where
their output conductance is high, and the replica turned the rise of their
current with the supply into a rise of `vr`.

Fix: every unit of the PTAT mirror is W = 16 µm, L = 4 µm, which halves the
channel-length modulation and lowers the saturation voltage. A first try at
W = 8 µm, L = 2 µm gave 57.9 mV/V. With the fix the crossing reads 46.6 mV/V
and 0.16 V of margin, and tt, ss and ff read 31.0, 33.7 and 30.2 mV/V.
`vref` moved by +1.1, +2.9 and +0.3 mV at tt, ss and ff, under half a trim
code. The larger gates slow `vref`'s start: it comes within 0.5% of its final
level 34.3 µs after `en` at `ss_cold` against 31.6 µs before, inside the
sequencer's 40 µs wait.
