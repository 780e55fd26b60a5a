# div3 load gates biased at the injbuf trip point

The first cut tied the ring's PMOS load gates straight to `inj`, which rests at
the self-biased trip point of `injbuf` (about 0.68 V at vreg = 1.2 V). The loads
then had only about 0.52 V of gate drive, close to the lvt threshold, so the
free-running rate moved almost exponentially with vreg. In an exploratory
schematic run with the first-cut sizes (not kept), f0 rose by about 50%
between vreg = 1.35 V and 1.5 V. That is about 3.5% a trim code, and it would
make the ring follow every threshold shift of the corners.

The fix is a 100 fF cap_mim_m3_1 from `inj` to the load gates (`g`) and a
res_xhigh_po to vss, so the gates rest at 0 V and carry only the injected
swing. The loads now have about 0.7 V of overdrive at vreg = 1.2 V, and 3·f0
moves by about 2.3% a code at tt (`benches/blocks/div3_tb.sp`, schematic).
