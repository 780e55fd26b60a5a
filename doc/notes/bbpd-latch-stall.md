# bbpd: sense amplifier stalls when fb crosses during regeneration

Near the flip point the fb and fbb edges cross while the latch is still
regenerating. In the first cut the side that had started to win lost its
pulldown as soon as its input fell, because dn reached the tail only through
the fbb device. The latch then sat with op and on near mid-rail for several
nanoseconds, and out changed state long after the 2 ns that the logic allows
(`benches/blocks/bbpd_tb.sp` at tt on that cut, skew just past the flip
point).

We added an always-on NMOS (`xbridge`, gate at vdd) between dp and dn, as in
the original StrongARM latch. Both sides of the cross-coupled pair keep a path
to the tail whatever the inputs do after the decision. The bridge is minimum
width so that it shunts little of the input difference during the sampling
window.
