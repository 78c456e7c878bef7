# loop: the HBTs still warming through the ten cycles

The loop bench took the ring's free-running period from 12 ns after power-up, and its comment put that down to the HBTs' warm-up with a 4.9 ns thermal time constant, which the model card's rth and cth give for Nx = 1. A small deck that drives 1 mW into the thermal node of an unbiased HBT (benches/loop_thermal.sp) gave 11.35 K/mW and 11.35 ns for Nx = 1, 6.08 K/mW and 6.08 ns for Nx = 2 and 3.26 K/mW and 5.22 ns for Nx = 4. The simulator uses 1.0 pF of thermal capacitance where the card's expression gives 0.43 pF (Nx = 1) and 0.83 pF (Nx = 2). So the smallest HBTs, most of the deck, warm more than twice as slowly as the comment said. The delay line's pairs only start to heat when the V-to-I wakes, about 6 ns after power-up at slow, and at 12 ns they held about 40 % of their final rise. At slow the free ring's period rose about 0.8 ps from 13 to 18 ns, and the segment's two halves differed by 1.65 ps (CI run of 7cf234d, schematic).

We first tried to start the segment at 9 ns as well, to save CPU time. The bench took each HBT's mean power over one reference cycle from 3.5 ns and kicked its thermal node to the temperature that power holds. That failed, because the ring is still waking electrically until about 8 ns at tt and 11 ns at slow while the V-to-I and the swing replica settle. In a 14 ns run of the whole deck at slow (scratch, 02:47) itail reached its value at about 9 ns and the replica's vgate at 11 ns, and the ring's period was 372 ps at 7 ns, 328 ps at 10 ns and 311.6 ps at 11 ns. So the segment at slow read a drift of -25 ps between its halves, put the lock at 0.650 V where the model locks at 0.500 V, and the ten cycles started 148 ps off (loop bench at tt and slow, 2026-12-22 from 02:08, schematic).

## Fix

The segment stays at 12 ns. The mean power is now taken over the reference cycle from 6.6 to 11.6 ns, with the counter already running, and each thermal node is kicked over 0.2 ns just before the segment. The largest change of any thermal node over the segment is then 0.27 to 0.39 K, the segment's halves differ by 0.18, 0.38 and 0.23 ps at tt, slow and fast, and at slow deck_over_fit moved from 0.9987 to 0.9997 and the first measured cycle's own error from +14.7 to +13.4 ps (loop bench at tt, slow and fast, 2026-12-22 from 03:11, schematic). Some power still changes inside the window at slow, where itail settles at about 9 ns, so the kick leaves a small part of the delay line's warm-up.
