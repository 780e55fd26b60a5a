# Trim search started before vref had settled

The sequencer's POWER state waited 200 cycles (2 µs) after `en` before the
first trim code, while `vref` comes within 0.5% of its final level only 19 to
32 µs after `en` (`benches/bias.sp`, `start_vref_settled_us`, at tt, ss, ff,
`ss_cold` and `ff_passives_high`, schematic). The trim search would have
walked the codes on a rising `vreg` and centred the code on the wrong
plateau. The model hid it, because its bias is ready 50 ns after `en`.

Fix: POWER.power_wait resets to 4000 cycles (40 µs). The logic bench, whose
model bias is ready at once, writes 200 cycles in its power-up task, and the
model bench's cold start (148.7 to 234.1 µs in the CI run of c3e0c9e)
includes the longer wait.
