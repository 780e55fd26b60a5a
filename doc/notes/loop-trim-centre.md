# Trim centred on the free-running rate

The first trim run set the code where three times the ring's free-running
rate was 2.4 GHz (code 20 at tt). The ring's lock range is not centred on that
rate: with the injection at the tank's swing the mean load current rises, and
at tt the range ran from 6.5% below to 31% above it (`div3_tb.sp`). The trim
run now injects 2.4 GHz and takes the middle of the codes that divide by
exactly three.
