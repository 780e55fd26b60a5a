# Ring supply drifted at the start of every run

Every run starts from an operating point in which the ring is stopped and
draws almost no current from the regulator. Once the ring runs, vreg falls
for tens of nanoseconds, and the ring's lock phase follows it, so `fb` moved
by several picoseconds a cycle at the start of the in-lock run. The trim run
now steps the code inside one transient, and the tuning and in-lock runs set
vreg's initial condition to the value the trim run found at the chosen code.
