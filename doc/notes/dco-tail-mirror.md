# DCO tail current came out 12% high

A 500 µm tail at 10 µA/µm gave 5.63 mA at tt instead of 5 mA. The tail's
drain sits near 1.05 V while the reference diode sits near 0.85 V, and the
1 µm device still gains about 10% from that difference. The tail is now
445 µm wide, which keeps the DCO within its 9 mW at tt: 4.98 mA and 8.96 mW
with the bank dividers (`dco` bench at tt, schematic).
