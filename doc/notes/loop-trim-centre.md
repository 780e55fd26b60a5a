# Trim centred on the free-running rate

The first trim run set the code where three times the ring's free-running
rate was 2.4 GHz. The ring's lock range is not centred on that rate. With the
injection at the tank's swing the mean load current rises, and the range
reached much further above the free-running rate than below it. The trim run
now injects 2.4 GHz and takes the middle of the codes that divide by exactly
three.
