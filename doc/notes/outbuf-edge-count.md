# Output buffer bench counted the wrong edges

The first bench measured the fall time from the fifth crossing of 90% to the
fifth crossing of 10%. The saved window starts at 10 ns, part way through an
edge, so the two counts belonged to different edges and the fall time came out
negative. The `dco` bench now takes each edge from a mid-level crossing, pairs
it with the last crossing of the starting level before it and the first of
the final level after it, and fails when either is missing.
