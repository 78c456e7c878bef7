# cp: where the replica's middle node gets its capacitor

Without the 10 kohm from r_mid to dump, the replica loop has one pole at r_mid, whose resistance is the output resistance of the replica's source and sink, and a second one on match. We made match a low-impedance node (a diode with an Icp-scaled bias) and gave r_mid the dominant pole. Where that capacitor is tied decides how the loop answers a step of vctrl, and three choices failed before the one that the second repair kept.

With 4 pF from r_mid to out, r_mid started from ground at power-up while out was already held, and the adjust devices were off, so only 20 % of the replica current lifted r_mid, about 3 mV/ns at code 3. match sat at 0.04 V for the whole run and the charge per event read 26 to 86 fC. A transmission gate now holds r_mid at out while the pump is disabled. With that gate the loop woke, but with 4 pF it settled with a time constant near 15 ns, and every move of r_mid against out flowed into vctrl through the 4 pF. The current between events read 456 nA, the gain 0.72 and the charge drifted by 1.3 fC from one cycle to the next.

Tying the capacitor to dump (a buffered copy of vctrl) kept the replica's settling current out of vctrl, but r_mid then followed dump's own slewing after each step, and the charge at 0.40 V read 7.3 fC at codes 1 and 3.

Tying it to ground kept r_mid quiet, but a vctrl step then has to be slewed. A thick-oxide PMOS gated by match, which conducts only while the adjust devices are off, lifted r_mid at only 14 mV/ns with 1.5 pF, so a 300 mV step took over 20 ns. The downward direction was no faster.

The second repair ties 1 pF from r_mid to out, so a step carries r_mid with it, and makes the loop fast instead. The adjust devices are 0.5 um long, which cuts the gate capacitance on match to about 40 %. The replica amplifier's inputs are 0.5 um long, which keeps r_mid's own capacitance small, so only about 5 % of a step is left for the loop to slew. The loop then settles in about 5 ns after a 150 mV step at tt.

## Runs

| Figure | Run |
|---|---|
| match 0.04 V, 26 to 86 fC | detector bench deck with the 4 pF variant, run directly in ngspice from signoff's generated deck, tt, codes 1, 3 and 7, 2026-12-22 from 14:40, schematic |
| 456 nA, gain 0.72, drift 1.28 fC | the same deck with the hold gate, tt, code 3, 2026-12-22 about 14:55, schematic |
| 7.3 fC at 0.40 V | the same deck with the capacitor to dump, tt, codes 1 and 3, 2026-12-22 about 15:05, schematic |
| 14 mV/ns | scratch transient of the pump alone with the capacitor to ground, tt, code 3, 2026-12-22 about 15:08, schematic |
| settles in about 5 ns | scratch transient of the pump alone with that replica, tt, code 1, 2026-12-22 about 15:15, schematic |
