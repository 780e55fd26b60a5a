# Output buffer bench counted the wrong edges

The first bench measured the fall time from the fifth crossing of 90% to the
fifth crossing of 10%. The saved window starts at 10 ns, part way through an
edge, so the two counts belonged to different edges and the fall time came out
negative. Every crossing is now searched forward from a mid-level crossing of
the same cycle, each measurement starts from -1, and the deck prints
`measured 0` if any crossing is missing.
