# Fitted model leads the transistor loop by about half a cycle

With the agreement run on the `model` bench's fitted parameters and the
records compared edge by edge, the fitted model reads 30.4% at tt against the
row's 20% (`make loop-agreement-alterations`, model against the schematic
in-lock run of `signoff sim signoff/pecsamp.toml loop --corner tt`). The late
half carries it, the early half reads 11.7%.

Cause: on transistors the first half cycle after a code change shows no
correction. At tt the logic moved the bank from the preset to 8 codes up
6.06 ns after the first placed edge, and the transistor error still grew by
1.6 ps over that interval, where the model's fell by 1.7 ps, half a kick less
the drift. The next two intervals also fall short by 1.5 and 1.2 ps, and from
the fourth on both walk alike. In the early half the deficit is about 2.5 ps.
The bank lines switch in time, so the lag lies between the lines and `fb`:
the ring's injection-locked phase, which follows the DCO's phase over some
10 ns, is the likeliest part. The model's ring follows at once, and the
fitted DCO has all of a fine step at once (`fine_fast_share` 1). The model's
walk therefore leads by about 3 ps, crosses the balance point an edge early,
and its limit cycle runs out of step with the transistors'.

Attempts, each a run of the model on a tt in-lock record of `signoff sim
signoff/pecsamp.toml loop --corner tt` (schematic):
- The walk and one edge past the crossing, each half's error change from its
  first compared edge, on the record of the bench before the block fits: 18.1%, where
  a model with one more cycle of latency read 19.4%, so the figure could not
  tell them apart.
- Both halves over every edge, the transistor errors against the detector
  run's balance point: 26.3%, the figure that the bench run itself printed.
- Each half over every edge, the transistor errors against the in-lock run's
  own decision boundary, the model's drift matched to the transistors', the
  worse half: 30.4%. This figure reads 49.1% with a 25% gain error, 364.8%
  with the sign reversed and 47.4% with one more cycle of latency.

Not mended: the lag is the model's to carry (a fitted phase lag of the ring
or of the bank), and the row stays unmet until then.
