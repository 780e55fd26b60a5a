# Divider bench started from a false operating point

The first runs of the `divider` bench at tt and ff started from an operating
point with `vref` at 1.21 V (1.26 V at ff) and the regulator's feedback tap
near 0 V. Its trimb lines sat at 0.8 to 0.9 V with their trim inputs low.
ngspice had accepted the end of a failed gmin search. From there `vreg`
climbed by a few mV every ns whatever the trim code, and the first coarse
passes read that climb as a trim law.

The search ended there at codes 0, 10, 40 and 63 at tt, and it found the
working point (`vref` at 0.60 V) at codes 10 and 22 only when `.nodeset`
values were given. We now hold `tspc_div4` in reset until 1 ns, give `vref`
and `vreg` as nodesets and use `noopiter` with `gminsteps=20`. That found the
working point at every code and corner tried (op runs at codes 0, 10, 40 and
63 at tt, 0, 40 and 63 at ss, 0, 20, 40 and 63 at ff). At ff the search ends
in source stepping, which meets a singular matrix at `xinj.gp` on the way.
The bench accepts that one case, and it fails any run whose `vref` starts
outside 0.45 to 0.75 V.

Other benches that start the bias and the regulator from an operating point
can meet the same false solution.
