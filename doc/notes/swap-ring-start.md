# Regulator settling moved fb at the start of the ring swap

In the ring-swap loop (`make loop-swap-ring`, on the blocks of that time) the
first error was about twice the placed one. The operating point holds vreg
with the ring standing still. Once the ring runs, vreg falls over tens of
nanoseconds, and the ring's lock phase follows its supply, so `fb` moved while
the logic was already out of reset and after the fb edge the placement was
taken from.

The fix is in the benches. The loop bench sets vreg's initial condition to
the running value from its trim run, waits for the regulator to recover, and
places the reference from the last `fb` edge before the first active
reference edge.
