# Differential measures in a control block

In a `.control` block, `meas` does not accept `v(tp,tn)` and fails with "no
such vector". The bench first makes the vector (`let vd = v(tp)-v(tn)`) and
measures that.
