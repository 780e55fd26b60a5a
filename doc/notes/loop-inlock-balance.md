# In-lock run started close to the balance point

The in-lock run placed its reference from a detector run in which `fb` and
`fbb` came from smooth 35 ps sources. The TSPC dividers' own edges are slower,
and behind them the detector flips more than 10 ps later, so the run's 15 ps
start was close to the balance point. A loop that corrected the wrong way
would have passed, because the correction gain was fitted against the code
whatever the sign of the error.

The detector run now walks `fb` through the transistor dividers and gives the
balance point that the in-lock run sees. The in-lock run starts 30 ps on each
side of it, and every code move after an error of more than 5 ps must oppose
the error.
