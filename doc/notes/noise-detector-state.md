# Detector noise read at the wrong operating point

The first detector estimate froze the StrongARM with its reference high and
both inputs equal. In that DC state the latch has regenerated to mid-rail and
pulled the pair's drains down to about 0.1 V, so the input pair sits in triode
with little gain. `.noise` then referred 0.2 to 0.5 mV/√Hz to the input, which
gave 551 fs of detector jitter, far more than a pair of this size makes.

The detector copy is now frozen in its integration phase. The reference gate is
swept from 0.40 to 1.20 V, and the bench takes the highest level at which both
latch nodes are still above 90% of vdd and both pair drains above mid-rail. The
input-referred density there is integrated over 1/(2 T), where T is the time
from the reference edge until the latch nodes have fallen by 0.4 V in a short
detector run of its own. That gave 45 nV/√Hz over 11 GHz and 83 fs.
