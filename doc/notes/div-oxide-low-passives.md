# Ring load gates over 1.95 V at the low-passive crossings

`make crossings` on the cells of commit 428a50b (schematic) read
`div_oxide` at 2.071 V at `ss_passives_low` and 2.110 V at
`ss_passives_low_1v89`, gate to source of the ring's loads `xlp` at code
63. The cells of commit c3e8bcf read the same 2.071 V at `ss_passives_low`.

Cause: with low resistors the regulator's law runs higher, and code 63
gives `vreg` 1.624 and 1.646 V there against 1.47 V at ss. A load's
gate-to-source voltage is `vreg` plus the swing of its gate below vss, and
the injection that `xcc` and `xcg` divide onto the gates grows with `vreg`,
so both parts are larger than at the sign-off corners.

Fix: not made yet. The row stands in `signoff/pending`
(`div-oxide-crossing`).
