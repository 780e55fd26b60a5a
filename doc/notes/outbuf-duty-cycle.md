# Output buffer duty cycle set by the driver's trip point

With 1 kΩ loads the CML outputs swung 0.6 V, the self-biased inverter's output
had slow edges, and the duty cycle at `clk_out` was 53 to 56%. A slow edge
crosses the next stage's trip point late, so the driver's P/N ratio set the
duty cycle. Changing the driver from 5/12 µm to 4/14 µm moved it from 53% to
43%. We raised the loads to 1.5 kΩ for about 0.9 V of swing, sized each
stage for a fanout of about 3.5, and trimmed the driver's ratio at typical.
The duty cycle is now 50.5% at tt and 52.1% at ss (`benches/blocks/outbuf_tb.sp`,
schematic).
