# Regulator pass device conducting at ff and 125 C

At the crossing `ff_hot_low` (ff, 1.71 V, 125 C, low passives) the ldo bench gave 19.3 dB of DC loop gain for the copy loaded by its ladder alone, against the 30 dB the regulator is designed for with the divider stopped and running. With the divider's current as load it gave 36.4 dB. The pass device (pfet_01v8_lvt, W = 200 um, L = 0.5 um) carried the ladder's 32 uA with its gate only 0.11 V below vdd, at a threshold of 0.12 V. There the amplifier's output device `xld2` is in triode and the amplifier has little gain left, so the feedback node sat 62 mV above vref and the copy's vreg read 1.173 V at code 16 in a hand operating point of the bench's copy, against 1.078 V in the bench's law under the divider's load.

We tried the following in hand AC runs of the bench's copy at the bench's loads, on the schematic:

- A current sink from `vbn` (nfet_01v8, L = 1 um) as minimum load. W = 4 um drew 60 uA at ff_hot_low and gave 34.6 dB, but the running phase margin at ff fell from 48.9 to 45.8 degrees, because the extra current raises the pass device's transconductance and the crossover. W = 6 um gave 40.2 dB and 44.4 degrees.
- A wider amplifier load (W = 40 or 80 um) gave 19.6 and 20.8 dB.
- A regular-threshold pfet_01v8 pass device gave 60 dB, but 43.2 degrees running at ff.
- L = 0.75 um gave 31.0 dB.

Fix: the pass device is L = 1 um at the same width. Its threshold at the same point is 0.20 V, so its gate sits 0.24 V below vdd at the ladder's current, the feedback node sits 12 mV above vref and the amplifier keeps most of its gain. The ldo bench at ff_hot_low now gives 38.4 dB stopped and 53.2 dB running. No current is added. The cost is dropout: at the 1.69 V trough at ss the highest code with 30 dB of loop gain falls from 61 to 59 and its dropout rises from 0.095 to 0.122 V. At tt and ff the running phase margin rises (52.9 to 56.4 and 48.5 to 53.7 degrees) and the stopped margin falls to 51.8 degrees at ss. `ripple_mv` rises from 0.34 to 0.39 mV at tt and from 0.75 to 0.79 mV at ss, and the unloaded copy's one-code step at ss now settles within 1 mV after 0.40 us instead of 0.11 us, because it overshoots by about 1 mV more. The trim law moves by less than 3 mV at tt, ss and ff, and by up to 12 mV at ff_hot_low, where the old law was wrong (`signoff sim` of the ldo bench at each corner, both devices).
