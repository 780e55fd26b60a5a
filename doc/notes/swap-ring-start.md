# Regulator settling moved fb at the start of the ring swap

In the ring-swap loop (run `build/swap/step4`) the first error was −66 ps
against the balance point, where the placement aimed at −30 ps. The error
reached −29 ps at cycle 5, the edge the placement was taken from, and the
earlier edges were further out.

The operating point puts vreg at 1.184 V with the ring standing still at trim
20. Once the ring runs, vreg falls to 1.136 V with a time constant near 30 ns
and has settled by 100 ns. The ring stays locked, but its lock phase follows
its supply, so fb moved by 36 ps over the first 50 ns alone. The logic is already
out of reset at 50 ns and the placement run took a single fb edge, so the loop
started further out than intended. The acquisition gear pulled it in by cycle
9, and the run's verdict is not affected.

The fix is in the bench. Reset must be held for about 100 ns (`TRESET` of
`TSTART + 104n`) and the placement must come from an fb edge after 100 ns.
That costs six cycles, about 75 CPU seconds, and was not rerun here.

The loop bench's ten-cycle transistor run places its reference from fb edges
taken between 15 and 30 ns, while vreg is still falling there too. If its
regulator behaves as here, fb moves by 5 to 7 ps a cycle over the first few
cycles of that run, which the started-in-lock error will carry.
