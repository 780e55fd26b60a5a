# Regulator input pair headroom

With vref at 0.6 V, a nfet_01v8_lvt pair needed about 0.6 V of gate-source voltage at 10 uA, which left the tail source from vbn at 0 V and out of saturation.

Fix: the pair is nfet_03v3_nvt (native) at its longest binned length, L = 0.9 um. Its gate-source voltage is near 0 V at this current, so the tail sees about 0.5 V.
