# cp: trim undone by the replica through the dump node

In the detector bench at the slow corner (schematic, icp code 3, vctrl 0.55 V, sel_late 150 ps) each trim code moved the balance point by 0.75 ps, and the whole range reached only -43 and +52 ps, although the overlap there is 674 ps against 481 ps at tt. The charge per event also drifted for several cycles after every trim change. At code 0 it read 13.3 fC in the first cycle and 8.5 fC in the second, and the same drift showed at tt.

Outside the overlap the trim source and the trim sink both ran into dump, so the dump buffer carried the difference between them, 64 minus the code in units. The buffer's output resistance turned that current into a shift of dump. The replica reads dump through the 10 kohm from its middle node, so a shift of dump unbalanced the replica, and over a few tens of nanoseconds the replica loop moved the adjust devices until the sink current opposed the trim. The slow corner, with the weakest buffer, lost the most.

Every trim bit now has a second switch, driven by the inverted bit, that sends the bit's current into dump when the code turns it off, and a copy of the 63-unit trim sink always pulls from dump. The net trim current into dump outside the overlap is then one unit at every code, and the trim settles within one reference cycle of a change. Because the trim is no longer cut back, the unit was resized to 0.53 % of the up current so that the step stays at 2 ps at tt and the reach at slow still covers about 70 ps. The up switches were also doubled to 24 um (with the replica's up switch at a quarter of that), which halves their drop at 130 uA.

Two other cures were tried first at tt and slow on a pump-only deck (the real detector driven by inverter edges). A 1 pF capacitor in series with the 10 kohm removed the DC path to dump, but the replica loop then needed far more than the 60 ns before the first edge and read about 40 fC per event. Tying the 10 kohm to out instead of dump fixed the trim but turned the replica amplifier's offset into a steady leak on the filter, which put the balance point at -54 ps at tt instead of -23 ps.

Both slow columns were run with sel_late at 150 ps, and every column is at icp code 3.

| Figure (detector, schematic) | before, slow | after, tt | after, slow | after, fast |
|---|---|---|---|---|
| offset_ps (trim 64) | -43.0 | -15.9 | 3.7 | -21.1 |
| trim_step_ps | 0.75 | 1.97 | 1.12 | 1.67 |
| trim reach low / high (ps) | -43 / +52 | -125 / +125 | -69 / +73 | -106 / +106 |
| q at 0.40 / 0.55 / 0.70 V (fC) | 4.59 / 4.24 / 8.62 | 1.89 / 2.04 / 3.66 | -0.58 / -0.38 / 3.49 | 1.56 / 2.97 / 5.38 |
