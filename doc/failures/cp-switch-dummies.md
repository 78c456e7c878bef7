# cp: half-size dummies on out

With the replica and the dump buffer settled, the charge at zero error still rose with vctrl, by about 2.4 fC from 0.40 to 0.70 V at code 1 (tt). An ideal dump did not change it, switches at half width took about 30 % of it away, and holding the trim switches still took about 25 %.

We first added half-size dummies on out, a PMOS beside up_on and an NMOS beside dn_on, gated from the off-switch drive. The span grew to 3.8 fC. A dummy whose source and drain both sit on out returns all its charge within the cycle, so it cannot remove a net charge, and its gate load slowed the off-switch gates, which made the transfer of current between the pair more dependent on su and sd.

The same dummies gated from the on-switch drive had the opposite effect and brought the span to 0.4 fC at code 1 (tt). Tied to the rails instead of out, as MOS capacitors that only load the on-switch gates, they brought it to 0.3 fC without putting any charge on out, and the second repair carries them.

## Runs

| Figure | Run |
|---|---|
| 2.4 fC, ideal dump, half width, trim switches held | scratch deck of the pump alone, up and dn driven together through kit inverters with 0.5 ns pulses, vctrl held at 0.40, 0.55 and 0.70 V, charge over a whole 5 ns cycle after 60 ns, tt, code 1, 2026-12-22 about 15:22, schematic |
| 3.8 fC with dummies on the off-switch drive, 0.4 fC on the on-switch drive, 0.3 fC as loads to the rails | the same deck, 2026-12-22 about 15:25, schematic |
