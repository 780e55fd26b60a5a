# Ring at 1.6 GHz read as a divide-by-three

At ff the trim run once found two plateaus of codes at which `d3` ran at
exactly 800 MHz, a low one and a longer one near the top of the range, and
took the longer. A run at a code of the upper plateau with the ring node
recorded showed `xdiv3.n1` at 1.6 GHz. The ring was locked at two thirds of
the input, and the level restorer dropped every other cycle, so `d3` still
gave 800 MHz. The trim run now also requires the ring node to run at a third
of the input. The logic sees only `fb` and `ph[1:0]`, so its own trim search
cannot tell the two apart, which stays open under `div3-island` in
`signoff/pending`.
