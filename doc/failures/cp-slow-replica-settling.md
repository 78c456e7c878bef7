# cp: replica not settled after the bench's vctrl steps at slow

The second repair of the pump holds its charge at zero error within 0.51 fC over 0.40 to 0.70 V at icp codes 1, 3 and 7 at tt and within 0.42 fC at fast, but at slow the span is 3.89, 2.83 and 0.90 fC. The slow figures are not the pump's balance. After the bench's step from 0.40 to 0.70 V the three cycles at 0.70 V read 23.3, 9.6 and 2.7 fC at code 1, and the cycles after enable still drift by 0.8 to 1.1 fC.

r_mid sits above out by the replica amplifier's offset, 18 mV at 0.40 V and 23 mV at 0.70 V at slow (code 1, scratch transient of the pump alone), and it lags a step by about 6 % of the step because of its own capacitance to ground. Each mV that r_mid then moves against out pushes 1 fC into vctrl through the 1 pF from r_mid to out, and at slow the loop needs about 10 ns to bring r_mid back. A faster amplifier rang ("cp: a faster replica amplifier that rang"). What we have not tried: a smaller and less vctrl-dependent offset of the replica amplifier (a cascoded or degenerated load), and less capacitance on r_mid itself.

The current into vctrl between events at slow (107 to 120 nA) is the same settling seen in cycles 1 and 2, 10 to 15 ns after enable.

## Runs

| Figure | Run |
|---|---|
| spans, cycles after the step, drift after enable, current between events | detector bench, slow, icp codes 1, 3 and 7, 2026-12-22 from 15:48, 15:51 and 15:58, schematic |
| r_mid 18 and 23 mV above out, about 10 ns to settle | scratch transient of the pump alone with vctrl stepped 0.55, 0.40 and 0.70 V, slow, code 1, 2026-12-22 about 15:53, schematic |
