# cp: switch-driver gates over the thin-oxide rating

Once ref_det's delay gate was replaced, the whole deck's highest thin gate at fast was in the pump. The skewed inverters that drive the output and trim switches hold their gates high through a wide PMOS and pull them down through a 0.3 to 0.5 um NMOS, so that both switches of a pair conduct at the crossing. A kit inverter drives each of them with a 35 ps edge. That edge couples through the driver's gate-drain capacitance onto a node of only a few fF before the weak NMOS can pull it down, and on the trim pair tsnk also rises about 70 mV as tk_on turns on and lifts tk_off_g through its gate-source capacitance. On the cp_gates bench (icp code 6, trim 78, the codes of the whole deck's lock at fast) tk_off_g reached 1.366 V, dn_off_g 1.343 V, tk_on_g 1.339 V and the kit inverter outputs dn_d and both_d 1.332 and 1.327 V.

A MOS capacitor to vss of about the switch's gate (3 um) on tk_on_g and tk_off_g brings them to 1.316 and 1.329 V. The same on dn_off_g would bring it to 1.324 V, but a load on the off-switch gates makes the hand-over of current between the pair follow su and sd, which is what the on-switch loads of the released cell take out of the pump's balance ("cp: half-size dummies on out"), so dn_off_g keeps its 1.341 V. The kit inverter outputs are inside cells that we do not load. The pump's drivers are therefore still over 1.32 V at fast, by up to 21 mV, and the whole deck has higher nodes in div4, pfd_in and the detector's flops.

## Runs

| Figure | Run |
|---|---|
| 1.366, 1.343, 1.339, 1.332 and 1.327 V before | cp_gates bench, fast, 2026-12-22 from 16:16, schematic |
| 1 um on the trim pair's gates and 4 um on dn_off_g: tk_off_g 1.349 V, dn_off_g 1.324 V | cp_gates bench, fast, 2026-12-22 from 16:21, schematic |
| 3 um on the trim pair's gates and 4 um on dn_off_g: tk_off_g 1.329 V, tk_on_g 1.317 V | cp_gates bench, fast, 2026-12-22 from 16:32, schematic |
| released cell: 1.283, 1.220 and 1.341 V at tt, slow and fast (dn_off_g at fast) | cp_gates bench, tt, slow and fast, 2026-12-22 from 16:47, schematic |
