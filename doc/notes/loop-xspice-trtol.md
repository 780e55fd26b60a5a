# XSPICE tightened the loop decks' time step

ngspice lowers `trtol` from 7 to 1 whenever a deck holds A devices ("Reducing
trtol to 1 for xspice 'A' devices" in the log). The loop decks therefore took
more steps than a transistor deck with the same maximum step, although the
logic's events are few. The loop decks now set `xtrtol` to 7, the value of
every block run, and keep their maximum step.
