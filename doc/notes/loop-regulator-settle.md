# Ring slipped after the in-lock run's placement

The in-lock run first placed the reference at 20 ns. The errors ran away by
tens of picoseconds a cycle, because the ring pulls vreg below its initial
condition when it starts and runs free until the regulator recovers. The
placement moved to 60 ns.

With the new regulator, the in-lock run missed its count at tt and started
413 ps and 1666 ps off at ss, whole periods of the DCO (loop bench, schematic,
`signoff sim` at each corner). The `fb` record showed the ring at two thirds
of its input from 76 to 180 ns at tt, and slipping every few cycles until
about 200 ns at ss. The run started vreg at the trim run's value for the
chosen code, which comes from a staircase of 30 ns a code that the regulator
does not follow (21 mV low at tt, 32 mV at ss), and placed the reference at
60 ns, while vreg was still moving.

The reference was then placed at 220 ns, which cost some 300 CPU seconds a
corner. The fix: the in-lock run starts vreg at the regulator's own operating
point, the trim code comes from the regulator's settled law
(`benches/trim.py`), and the reference is placed at 100 ns. The loop bench
then locked at tt, ss and ff (`signoff sim ... loop`, schematic).
