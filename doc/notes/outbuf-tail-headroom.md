# Output buffer tail in triode

With the pair's gates biased at 0.6 vdd (1.08 V) the tail sat at 0.15 V and ran
in triode, because the L = 0.15 µm pair needed about 0.93 V of gate-source
voltage. The tail carried 470 µA instead of its mirrored 600 µA, and the
current depended on the pair's threshold. We moved the tap of the five-unit string to
0.8 vdd (1.44 V).
