# Three-stage d3 driver kicked its nodes past the rails at ff

The first three-stage `d3` driver (0.84/0.42, 0.42/0.84 and 0.84/1.68 µm,
no added load) brought `d3` to about 60% high at ss, 1.71 V, −40 °C, but
`div_oxide` read 1.964 V at ff (`signoff sim signoff/pecsamp.toml divider
--corner ff`, schematic): `xt` dipped 74 mV below vss, and `xb` and `d3`
rose up to 66 mV past vdd.

Cause: `xt` and `xb` carried only the next stage's gates and 0.5 fF of
wire, so the fast fall of `x` kicked `xt` through the gate-drain overlap of
the first stage before it could answer, and the sharp edges of `xt` and
`xb` did the same to the next nodes.

Fix: 4 fF of cap_mim_m3_1 at ff on `xt` and on `xb`. `div_oxide` reads
1.938 V at ff (CI run of 2667bea). The loads also slow the weak rises of
`xt` and `xb`, which brings `d3` to 46 to 54% high.
