# cp: switch-driver gates over the thin-oxide rating

Once ref_det's delay gate was replaced, the whole deck's highest thin gate at fast was in the pump. The skewed inverters that drive the output and trim switches hold their gates high through a wide PMOS and pull them down through a 0.3 to 0.5 um NMOS, so that both switches of a pair conduct at the crossing. A kit inverter drives each of them with a 35 ps edge. That edge couples through the driver's gate-drain capacitance onto a node of only a few fF before the weak NMOS can pull it down, and on the trim pair tsnk also rises about 70 mV as tk_on turns on and lifts tk_off_g through its gate-source capacitance. On the cp_gates bench (icp code 6, trim 78, the codes of the whole deck's lock at fast) tk_off_g reached 1.366 V, dn_off_g 1.343 V, tk_on_g 1.339 V and the kit inverter outputs dn_d and both_d 1.332 and 1.327 V.

A MOS capacitor to vss of about the switch's gate (3 um) on tk_on_g and tk_off_g brought them to 1.316 and 1.329 V. The same on dn_off_g would bring it to 1.324 V, but a load on the off-switch gates makes the hand-over of current between the pair follow su and sd, which is what the on-switch loads of the released cell take out of the pump's balance ("cp: half-size dummies on out").

The trim loads were not kept. With them and the on-switch loads together, the model bench's cold start at fast with N = 14 from 2 % slow swung vctrl to 0.875 V, over the window's 0.80 V, and locked after 10.55 us, over the specification's 10 us (CI run of commit 91e3052, 2026-12-22 from 17:07, clean clone). With either change alone the same case locks in 7.99 us (model bench, fast, 2026-12-22 from 17:55). The swing is the acquisition through skipped injections that the pump gate of the design review's R9 is to remove, and its length moves with small changes of the pump's balance. The released cell keeps the on-switch loads, for the balance, and its drivers stay over 1.32 V at fast, as does the whole deck in div4, pfd_in and the detector's flops.

## Runs

| Figure | Run |
|---|---|
| 1.366, 1.343, 1.339, 1.332 and 1.327 V before | cp_gates bench, fast, 2026-12-22 from 16:16, schematic |
| 1 um on the trim pair's gates and 4 um on dn_off_g: tk_off_g 1.349 V, dn_off_g 1.324 V | cp_gates bench, fast, 2026-12-22 from 16:21, schematic |
| 3 um on the trim pair's gates and 4 um on dn_off_g: tk_off_g 1.329 V, tk_on_g 1.317 V | cp_gates bench, fast, 2026-12-22 from 16:32, schematic |
| on-switch and trim loads: 1.283, 1.220 and 1.341 V at tt, slow and fast (dn_off_g at fast) | cp_gates bench, tt, slow and fast, 2026-12-22 from 16:47, schematic |
| cold start at fast, N = 14 from 2 % slow: 10.55 us with both loads, 7.99 us with either alone | model bench, CI run of commit 91e3052 from 17:07 and development runs from 17:55, schematic |
