# cp: the balance repairs that were not kept

The pump's charge at zero error moves with vctrl, because the 10 kohm from r_mid to dump turns the difference between the two amplifiers' offsets (dump 12.8 to 5.6 mV and r_mid 6.6 to 9.0 mV above vctrl at tt) into up-over-down current, and the wide output switches add their channel charge.

We built a first repair and ran it on the detector bench. The 10 kohm was removed and r_mid reached out through a series 10 kohm and 1 pF, which carries no DC. The dump buffer became two stages whose output device ran at the load's current density. The output and trim switches got half-size dummies on out. A 0.5 pF Miller zero from match to r_mid, a two-stage replica amplifier and an R-C from r_mid to dump were tried before that, and each rang or took 30 to 100 ns to settle.

The first repair was not kept. Its replica loop needed about five reference cycles to settle after a vctrl step or an icp change and over 100 ns to wake from a cold start, where the loop bench's whole deck gives it a few ns after its kick. The current into vctrl between events, read in the bench's quiet windows, rose to 0.3 to 1.9 uA, which we read as the replica and the dump buffer still settling after each event, and r_mid still sat 2 to 8 mV off vctrl. The released cell therefore keeps the replica amplifier, the dump buffer and the 10 kohm of release 0.2 and takes only the geometric icp DAC from this work (50 uA times 1.245 to the code, a thermometer of kit gates over seven legs).

What the next attempt starts from: dump can be held within 1.2 mV of vctrl over 0.35 to 0.80 V at every code and corner by a two-stage buffer (DC sweep of the pump alone). The off switches leak only 0.07 nA at tt and 4 nA at slow into out, so leakage is not the current between events that the loop bench reads (30 to 144 nA). The replica loop without the resistor needs a compensation that settles inside one reference cycle.

## The second repair

The second repair also removed the 10 kohm. Its replica amplifier fed a thick-oxide diode on match, biased at an eighth of Icp, so match became a low-impedance node and r_mid took the loop's dominant pole on 1 pF to out. A transmission gate held r_mid at out while en was low, because from ground r_mid woke too slowly. The dump buffer had two stages with its input on out at a quarter of the old gate area, and MOS capacitors to the rails slowed the on-switch gates. The sub-notes give each step ("cp: where the replica's middle node gets its capacitor", "cp: two-stage dump buffer that woke late and slewed slowly", "cp: half-size dummies on out", "cp: a faster replica amplifier that rang", "cp: replica not settled after the bench's vctrl steps at slow").

On the detector bench, with its windows ending 2.4 ns after the edge ("detector bench: charge window that ended before the event"), the span of the charge at zero error over 0.40 to 0.70 V was 0.50, 0.51 and 0.23 fC at icp codes 1, 3 and 7 at tt, 3.89, 2.83 and 0.90 fC at slow and 0.30, 0.14 and 0.42 fC at fast. The current between events read -14 to -38 nA at tt and fast and 107 to 120 nA at slow, where the replica had not settled. It met the aim of 1 fC at tt and fast.

It failed in the loop. The loop bench at tt read spe_ps 29.6 and dj_pp_ps 36.8 (attempt 8 of the loop: 8.9 and 8.1), with own errors of -38.5, -30.6, -20.2 and -13.6 ps in the measured cycles and the deck's ring 0.8 % slower than the fit (deck_over_fit 1.0082). The current between events fell to 3 nA. We read the cause from the cell, not from waveforms: while en is low the hold gate ties r_mid to out, so any mismatch of the replica's currents flows into vctrl during the free run, and when en rises r_mid leaves out by the replica's static error and pushes that charge into vctrl through the 1 pF. The bench's start, aimed at vctrl before the pump runs, then begins 10 mV off (start_offset_mv 10.13). Holding r_mid at dump instead kept that current out of vctrl but the loop did not settle at all (spe_ps 545), and why was not examined. The released cell therefore keeps the replica amplifier, the dump buffer and the 10 kohm of release 0.2.

What the next attempt starts from: the replica must come up without a hold that the pump's enable releases, for example with its startup separated from en, and its static error must be small enough that r_mid's capacitor carries no charge into vctrl when the loop moves.

## Runs

| Figure | Run |
|---|---|
| dump - vctrl under 1.2 mV, r_mid - vctrl -3 to +2.6 mV over 0.35 to 0.80 V at every code and corner, DC leakage into out 0.07 nA (tt) and 4 nA (slow) | DC sweep of the pump alone, scratch deck, 2026-12-22 from 07:30, schematic, an earlier replica variant |
| span of the charge at zero error over 0.40 to 0.70 V: 0.87 fC at icp 3, 1.04 fC at icp 7, 22 fC at icp 1 (not settled at 0.55 V); offset -15.7 ps, gain 1.04, overlap 485 ps, trim step 2.00 ps | detector bench with the repair, tt, 2026-12-22 08:26, schematic |
| span 30.6 fC at icp 3 and 28.9 fC at icp 1 at slow, not settled | scratch detector run, slow, 2026-12-22 07:54, schematic |
| current between events 0.3 to 1.9 uA, excursion of 7.5 fC inside a cycle | detector bench with the repair, tt, 2026-12-22 08:26, schematic |
| second repair, spans, current between events | detector bench, tt, slow and fast, icp codes 1, 3 and 7, 2026-12-22 from 15:48, 15:51 and 15:58, schematic |
| second repair in the loop, hold to out: spe_ps 29.6, dj_pp_ps 36.8, deck_over_fit 1.0082, start_offset_mv 10.13, vctrl_current_na 3 | loop bench, tt, 2026-12-22 from 15:49, schematic |
| second repair in the loop, hold to dump: spe_ps 545 | loop bench, tt, 2026-12-22 from 16:12, schematic |
