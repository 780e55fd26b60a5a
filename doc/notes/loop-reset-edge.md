# Logic never reset in the in-lock run

The first one-transient in-lock run held `rst_n` low from time zero and
released it before the first clock edge. The logic's `always_ff` reset acts on
the falling edge of `rst_n`, and Icarus under `d_cosim` saw the input low from
the start with no edge, so the reset synchronizer stayed unknown. The logic's
assertions fired at the first active edge and the bank lines never left the
tie levels. The bench now drives a reset pulse that starts high and falls at
0.5 ns.
