# Start-up kick left the varactor rails off their level

The first hand runs of the `dco` bench at tt started the tank with
`.ic v(tp)=vdd+0.25` and `v(tn)=vdd-0.25`. The operating point then charges
the fine bank's coupling capacitors to that imbalance, and at release the two
rails sat 0.25 V either side of vdd/2. They recover through 230 kΩ and
3.2 pF, a time constant of about 0.7 µs. The rails' offset moved the band-0
frequency by 5 MHz between a 5 ns and a 30 ns window, changed its fine span
by 4% between the same windows and gave a false oxide reading of 2.03 V. The
`.ic` also forced 190 mA into the coil in the operating point, so the swing
overshot to 1.6 V.

The tank is now kicked by a 100 ps current pulse across it, which leaves no
charge on the coupling capacitors. In the same hand runs the 5 ns and 30 ns
windows then agreed within 0.3 MHz, and the spans within 0.4% (bands 0, 16
and 31).
