# DCO amplitude above its budget

The budget assumed a bank Q of 50 and a tank resistance of about 280 Ω, which
gives 0.8 V peak differential at 5 mA. The banks came out at a Q of 150 to 230,
so the tank resistance is close to the coil's 332 Ω and the amplitude is
1.1 V at 2.4 GHz and 1.34 V at band 31. The tail stays at 5 mA to keep the
start-up gm at ss. This puts the fine varactors' oxide above its rating at the
top of the swing, and it is not fixed yet. A lower tail current, a series
resistor in the tail, or a varactor line that rests at vdd / 2 are the
candidates.
