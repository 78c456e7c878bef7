# model bench: detector gain 0.71 against the detector bench's 1.02

The model bench's pump deck read a detector gain of 0.706 at icp 3 (tt, schematic), where the detector bench reads 1.02. The two figures are not the same ratio, and the pump deck's two events were not alike. We found both with single pump runs at icp 3, trim 64 and vctrl 0.575 V (tt, schematic), in which only the errors of the two events were changed.

| Event at 4 ns | Event at 9 ns | Charge at 4 ns | Charge at 9 ns |
|---|---|---|---|
| -20 ps | +20 ps (the fit's run then) | 1.879 fC | 5.935 fC |
| -20 ps | -20 ps | 1.879 fC | 0.556 fC |
| -60 ps | -20 ps | -2.979 fC | 0.651 fC |
| -200 ps | +200 ps | -20.474 fC | 29.021 fC |

## The divisor

The pump deck divides its effective current (from the events at -20 and +20 ps) by the static current of the filter deck's pump copy (143.7 uA at tt). The detector bench divides its slope near zero by the current that it reads from events at -200 and +200 ps (122.9 uA). The pump deck reads 123.7 uA from such events, so the two decks agree on the pulse current, and the static current is 16 % above it.

We keep the static current as the divisor. The icp table is the effective current at FIT_ICP scaled by each code's static current over the static current at FIT_ICP, so the divisor cancels and changes only the printed gain. The static current is known at every code from one filter deck, while the pulse current would need a pump run at each code. The scaling holds where we can check it: at icp 7 the scaled effective current is 1.1 % (tt), 0.4 % (slow) and 4.4 % (fast) above the measured one. The printed gain is therefore effective over static current, and it is not the detector bench's figure.

## The first event

With the same -20 ps error, the event at 4 ns delivered 1.3 fC more than the one at 9 ns. The detector itself had settled. In a run with four events at -20 ps (tt, schematic) the up and dn edges at the PFD's outputs and at the pump's switch gates of the first event were within 0.4 ps of the later ones, which is worth 0.05 fC.

The extra charge comes from the current in the vctrl source outside the pulses. The inputs reach their CML levels at 2 ns, and the detector cells then pull vbn down by 5 mV (1.053 to 1.048 V at 2.5 ns). It recovers over about 2 ns, and the pump's mirror and amplifier nodes follow it (`xcp.ref`, `xcp.d_tail`, `xcp.r_tail`, `xcp.dump`, by 0.2 to 2.7 mV). The input devices of the dump buffer and of the replica amplifier have their gates on the pump output, so vhold carries their displacement current. It is -151 nA in the first event's baseline window (2.2 to 3.1 ns) and +91 nA between 3.8 and 4.1 ns, against +9 to +53 nA in the baseline windows of the later events. The fit subtracts the baseline's mean over the whole event window, so the first event gains about 0.5 fC from its low baseline and 0.8 fC from the ramp inside its window. We did not separate the shares of the two amplifiers.

Two slower effects remain after the first event. The detector cells' HBTs cool from their operating point, where the reference cell's follower is 10 K above ambient with its inputs at 0 V, with a time constant near 11 ns. Each event also leaves a tail on dump and on the replica node that lasts longer than one reference period. Between the second and third of four events at -20 ps the charge changed by 0.05 fC (tt).

## Fix

Every pump run now starts with two settling events at zero error, and the measured events at -20 and +20 ps follow one reference period apart (14 and 19 ns). A run with three settling events checked that the measured charges no longer depend on their position (icp 3, trim 64, schematic, in the set-up that the fit uses at each corner):

| Corner | Set-up | -20 ps after 2 / 3 settling events | +20 ps after 2 / 3 settling events |
|---|---|---|---|
| tt | trap | 0.556 / 0.571 fC | 5.999 / 6.014 fC |
| slow | trap, reltol 1e-4 | 1.217 / 1.217 fC | 6.221 / 6.235 fC |
| fast | trap, reference from 2.5 V | 0.520 / 0.574 fC | 6.790 / 6.789 fC |

One settling event was not enough at tt: the -20 ps event then read 0.496 fC, 0.06 fC below the run with two. At slow the zero-error events stopped every set-up of the deck, which now tries a tighter tolerance last (see Model bench: pump run stopped at the slow corner).

The model bench with the new pump runs (model, fitted at the corner, schematic):

| Figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| pump set-up | trap | trap | gear | trap, reltol 1e-4 | trap, reference from 2.5 V | trap, reference from 2.5 V |
| icp 3 effective | 101.40 uA | 136.08 uA | 100.08 uA | 125.08 uA | 125.81 uA | 156.75 uA |
| gain (effective over static) | 0.706 | 0.947 | 0.747 | 0.934 | 0.770 | 0.960 |
| offset at trim 64 | -38.53 ps | -24.09 ps | -41.74 ps | -29.73 ps | -35.25 ps | -23.31 ps |
| trim step | +2.635 ps | +2.022 ps | +2.736 ps | +2.387 ps | +2.127 ps | +1.707 ps |
| trim chosen | 78 | 75 | 79 | 76 | 80 | 77 |
| bandwidth at N = 12, 14, 16 | 9.7, 11.9, 11.6 MHz | 14.2, 17.5, 17.1 MHz | 10.6, 12.0, 11.0 MHz | 14.2, 16.2, 14.7 MHz | 16.1, 13.0, 14.0 MHz | 22.3, 17.4, 18.9 MHz |

The pump is 25 to 34 % stronger than the old fit said, and the logic's calibration still picks the same icp codes, so the model's bandwidth now exceeds 15 MHz at N = 14 and 16 (tt), at N = 14 (slow) and at every N (fast). The icp codes that the logic chooses must follow the stronger pump before the bandwidth row can pass. The closed transistor deck agreed with the old fit's charge per event within 0.4 fC at tt (Loop: pump enabled before its replica loop had woken, Test of the fix), and that comparison must be repeated with the new fit.
