# Gate oxide above its rating on the tank

The tank is centred on vdd by the coil's centre tap and swung about 1.1 V
peak differential at 2.4 GHz, and 1.3 V at ff (the loop bench's tuning run). The fine varactors had their
gates on the tank and their channels on lines at 0 V, so at ff the oxide saw
1.89 + 0.65 = 2.54 V at the top of the swing. An off coarse switch held its
plates at vdd, so they swung from 1.37 to 2.41 V against a gate at 0 V. The
cross-coupled pair and the output buffer's input pair had their gates near
2.5 V and 2.1 V against a substrate at vss. The SKY130 device details put the top of the
1.8 V FETs' range at 1.95 V.

Lowering the swing alone could not fix it, because a gate on a tank that rests
at 1.89 V leaves 60 mV for the swing against a body at vss. We kept the swing
and changed the levels:

- The pair and the output buffer's input pair sit in isolated p-wells tied to
  their tails.
- The fine bank hangs on two rails AC-coupled from the tank and held at vdd/2.
- An off coarse unit holds its plates at vdd/2, and an on switch is driven to
  0.9 vdd.

The `dco` bench prints the largest |Vgs|, |Vgd| or |Vgb| of the devices on the
tank as `dco.oxide_max_v`: 1.65 V at tt, 1.58 V at ss and 1.74 V at ff
(schematic).
