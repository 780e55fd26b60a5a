# Regulator phase margin at ff

With 5 pF of cap_mim_m3_1 directly on vreg, the ldo bench gave 43.1 degrees of phase margin at ff with the divider running (crossover 12 MHz, 155 uA of divider load as a resistor), against the 45 degrees the regulator is designed for. The direct capacitor and the 1.5 kohm in front of the main output capacitor form a pole that sits close to the crossover when the pass device's transconductance is highest.

Fix: 3 pF directly on vreg. An AC check of the regulator alone with a 6 kohm load moved the margin from 42 to 47 degrees at ff and left the ss supply rejection at 1 MHz unchanged. The ldo bench now gives 48.5 degrees at ff, with 0.75 mV of ripple at ss as before.
