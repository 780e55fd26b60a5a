# bbpd: sense amplifier stalls when fb crosses during regeneration

Near the flip point the fb and fbb edges cross while the latch is still regenerating. In the first cut the side that had started to win lost its pulldown as soon as its input fell, because dn reached the tail only through the fbb device. The latch then sat with op at 1.6 V and on at 0.8 V for several nanoseconds, and out changed state 4 ns after the ref edge (`benches/blocks/bbpd_tb.sp` at tt, schematic, skew 0.1 ps past the flip point).

We added an always-on NMOS (`xbridge`, gate at vdd) between dp and dn, as in the original StrongARM latch. Both sides of the cross-coupled pair keep a path to the tail whatever the inputs do after the decision, and the same case now settles in 0.55 ns. The bridge is minimum width so that it shunts little of the input difference during the sampling window.
