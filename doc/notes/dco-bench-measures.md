# Differential measures in a control block

In a `.control` block, `meas` does not accept `v(tp,tn)` and fails with "no
such vector". The `dco` bench writes the expression `v(tp)-v(tn)` with
`wrdata` and measures it in Python.
