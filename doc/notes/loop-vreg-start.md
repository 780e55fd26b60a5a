# Ring supply drifted through the first 100 ns

Every run starts from an operating point in which the ring is stopped and
draws almost no current from the regulator. Once the ring runs, vreg falls by
about 50 mV at tt over about 100 ns, because the regulator's output resistance
is about 220 Ω and its capacitor 100 pF. The first trim run judged each code
in a 40 ns transient of its own, so every code was judged while vreg moved by
up to four codes' worth, and the in-lock run's `fb` drifted by 5 to 7 ps a
cycle (`build/swap/step4`, `doc/loop_swaps.md`). The trim run now steps the
code inside one transient, and the tuning and in-lock runs set vreg's initial
condition to the value the trim run found at the chosen code.
