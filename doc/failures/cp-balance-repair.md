# cp: the balance repair that was not kept

The pump's charge at zero error moves with vctrl, because the 10 kohm from r_mid to dump turns the difference between the two amplifiers' offsets (dump 12.8 to 5.6 mV and r_mid 6.6 to 9.0 mV above vctrl at tt) into up-over-down current, and the wide output switches add their channel charge.

We built a repair and ran it on the detector bench. The 10 kohm was removed and r_mid reached out through a series 10 kohm and 1 pF, which carries no DC. The dump buffer became two stages whose output device ran at the load's current density. The output and trim switches got half-size dummies on out. A 0.5 pF Miller zero from match to r_mid, a two-stage replica amplifier and an R-C from r_mid to dump were tried before that, and each rang or took 30 to 100 ns to settle.

The repair was not kept. Its replica loop needed about five reference cycles to settle after a vctrl step or an icp change and over 100 ns to wake from a cold start, where the loop bench's whole deck gives it a few ns after its kick. The current into vctrl between events, read in the bench's quiet windows, rose to 0.3 to 1.9 uA, which we read as the replica and the dump buffer still settling after each event, and r_mid still sat 2 to 8 mV off vctrl. The released cell therefore keeps the replica amplifier, the dump buffer and the 10 kohm of release 0.2 and takes only the geometric icp DAC from this work (50 uA times 1.245 to the code, a thermometer of kit gates over seven legs).

What the next attempt starts from: dump can be held within 1.2 mV of vctrl over 0.35 to 0.80 V at every code and corner by a two-stage buffer (DC sweep of the pump alone). The off switches leak only 0.07 nA at tt and 4 nA at slow into out, so leakage is not the current between events that the loop bench reads (30 to 144 nA). The replica loop without the resistor needs a compensation that settles inside one reference cycle.

## Runs

| Figure | Run |
|---|---|
| dump - vctrl under 1.2 mV, r_mid - vctrl -3 to +2.6 mV over 0.35 to 0.80 V at every code and corner, DC leakage into out 0.07 nA (tt) and 4 nA (slow) | DC sweep of the pump alone, scratch deck, 2026-12-22 from 07:30, schematic, an earlier replica variant |
| span of the charge at zero error over 0.40 to 0.70 V: 0.87 fC at icp 3, 1.04 fC at icp 7, 22 fC at icp 1 (not settled at 0.55 V); offset -15.7 ps, gain 1.04, overlap 485 ps, trim step 2.00 ps | detector bench with the repair, tt, 2026-12-22 08:26, schematic |
| span 30.6 fC at icp 3 and 28.9 fC at icp 1 at slow, not settled | scratch detector run, slow, 2026-12-22 07:54, schematic |
| current between events 0.3 to 1.9 uA, excursion of 7.5 fC inside a cycle | detector bench with the repair, tt, 2026-12-22 08:26, schematic |
