# Output buffer duty cycle set by the driver's trip point

With 1 kΩ loads the CML outputs swung only 0.6 V and the self-biased
inverter's output had slow edges. A slow edge crosses the next stage's trip
point late, so the driver's P/N ratio, not the input, set the duty cycle at
`clk_out`, and it sat several points above 50%. We raised the loads to 1.5 kΩ
for about 0.9 V of swing, sized each stage for a fanout of about 3.5, and
trimmed the driver's ratio at typical. The duty cycle at 2.4 GHz is now
51.0% at tt, 50.8% at ss and 50.9% at ff (`dco` bench, schematic, with the
shorter windows of its latest version).
