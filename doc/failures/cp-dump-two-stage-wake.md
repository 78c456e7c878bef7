# cp: two-stage dump buffer that woke late and slewed slowly

The first two-stage dump buffer had a 20 uA first stage with 10 um inputs, a 100 uA PMOS output stage of 0.5 um length and 0.6 pF of Miller capacitance. In a transient of the pump alone at tt, dump sat near 1.1 V for the first 30 ns after power-up and followed the bench's 150 and 300 mV steps of vctrl at 16 to 33 mV/ns.

Two causes added up. The tail gates on nb came to about 2 pF with the new devices, and the 20 uA reference that charges nb needed some 40 ns for them. The first stage's current into the Miller capacitor then limited the slew, and a larger Miller capacitor for more phase margin would have made it slower. The 0.5 um output device's gate, near 0.5 pF, also put the second pole close to the unity gain and made dump ring after each step.

The buffer that the second repair kept has an 80 uA reference on nb, a 160 uA first stage, a 0.13 um output device at 300 uA and a 1 kohm zero resistor with 0.8 pF. In the same transient dump settles within about 1 mV some 5 ns after a 300 mV step, and it sits 0.2 to 0.8 mV from out at 0.40, 0.55 and 0.70 V.

## Runs

| Figure | Run |
|---|---|
| dump near 1.1 V for 30 ns, 16 to 33 mV/ns | scratch transient of the pump alone, tt, code 3, 2026-12-22 about 14:48, schematic |
| within about 1 mV 5 ns after the step, 0.2 to 0.8 mV from out | the same transient with that buffer, tt, code 3, 2026-12-22 about 15:12, schematic |
