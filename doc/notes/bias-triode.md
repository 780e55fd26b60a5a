# Bias core in triode

The first beta multiplier used regular pfet_01v8 mirrors (W = 4 um and 8 um, L = 2 um). At 20 uA the diode needed about 1.6 V of source-gate voltage, which left 0.20 V on the drain of the degenerated NMOS. That device sat in triode (Vds 0.098 V against Vdsat 0.164 V at tt), so its current and vref followed vdd (0.488, 0.601 and 0.713 V at 1.7, 1.8 and 1.9 V) and temperature. With bias and regulator on one supply, vreg moved 1.93 V per volt of vdd.

Fix: the mirrors are pfet_01v8_lvt at W = 32 um and 64 um, L = 2 um, whose source-gate voltage is 0.6 to 0.9 V, and the degenerated device is twice as wide. Every core device now has at least 0.2 V of Vds - Vdsat from 1.71 V at both temperature ends and all three corners (`benches/bias.sp`).
