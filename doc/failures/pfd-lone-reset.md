# pfd: lone reset that cut the overlap or came too late

The detector resets a flop that is still alone shortly after the select window closes, so an event with a missing reference pulse ends with the window. Three versions of the reset did not serve before the one in the cell.

## Cause

| Version | What went wrong |
|---|---|
| stack gated by both_n, with a 10 kohm and 15 fF delay after sel and 10 fF on win_n | both_n falls 240 ps after the later flop is set (its 40 fF is there for the thin gates), so the reset had to wait for it. dn stayed alone for 813 ps at tt against a normal overlap of 533 ps (missing_pulse_ratio 1.68 by the bench's first form) |
| stack gated by the flops' Q_N, arm at the top | arm rose inside the window while the stack's inner nodes were empty, and reset_n shared its charge with them. reset_n fell 37 ps after both flops were set instead of 148 ps, which cut the overlap by about 100 ps |
| win_n at the top, 3 and 5 kohm delays | the overlap grew by 57 ps (514 to 571 ps at tt), because the stack's drain loads reset_n, and the lone event still lasted 490 ps, ratio 1.06 at tt |

The time that a lone flop stays set is the delay from its own set to the stack's trigger plus about 40 ps for reset_n and 300 ps (tt) for the kit flop's reset to Q. The flop's own part is most of a normal overlap, so the trigger must come within about 0.1 ns of the flop's set. The race with a normal event limits how early it can come: a reference at the window's late end sets its flop up to 100 ps after the ring's, and the trigger must come after that flop has set.

## Fix

The stack reads the flops' complements, whose fall leads Q by about 95 ps, in place of both_n. win_n sits at the top of the stack, so reset_n is isolated from the inner nodes whenever the flops are being set, and arm sits at the bottom. The trigger is sel's image through three inverters, with no R-C delay. reset_n's capacitor went from 15 to 6 fF to take back the stack's drain, which restores the overlap.

| Figure (detector bench, one call at tt, slow and fast) | tt | slow | fast |
|---|---|---|---|
| overlap, cell before (ps) | 514.07 | not run | 372.88 |
| overlap, this cell (ps) | 510.75 | 722.81 | 375.48 |
| overlap with the reference 95 ps late, this cell (ps) | 509.29 | 720.64 | 374.27 |
| missing_pulse_ratio, cell before | 2.84 | not run | 4.57 |
| missing_pulse_ratio, this cell | 0.82 | 0.75 | 0.98 |

## Still open

The cell takes about 4 % off the detector's gain at tt and 8 % at slow: the model bench's fit reads 0.828 and 0.733 (effective over static current at icp code 3) against 0.871 and 0.794 for the cell before, and the model's bandwidth at slow falls to 7.41 to 7.58 MHz, under the 8 MHz of its row (tt 9.57 to 10.14 MHz, fast 9.26 to 10.78 MHz). In the pump deck at slow the set times of the two flops differ by 37.7 ps for errors of -21.5 and +18.9 ps, against 40.6 ps for the cell before, and up's set time moves with dn's edge, so one flop's edge reaches the other. A stack of its own for each flop took this away at tt but not at slow (below), so the path is not found yet. Its thin-gate nodes are also over the rating at fast: sel_n 1.367 V, reset_n 1.333 V, win 1.322 V and win_n 1.321 V (pfd_gates), where the cell before had 1.301 V on the reset path.

Three changes were tried and not kept, because each broke another figure.

| Change | Result |
|---|---|
| a stack of its own for each flop, win_n, arm, Q_N from the top | the gain came back at tt (icp 102.2 uA against 101.3 for the cell before) but the stacks' inner nodes, emptied during the window, shared charge with reset_n at the trigger: overlap 480.7 ps, and 443.8 ps with the reference 95 ps late (tt) |
| the same with Q_N in the middle, and an R-C in place of two inverters, or three inverters | overlap 534.4 ps at tt and 391.0 ps at fast, missing_pulse_ratio 0.83 and 0.99; the model bench's bandwidth at slow 7.66 to 7.98 MHz and its cold start at fast 10.51 us, both out of their rows |
| the shared stack with 1 um Q_N devices | overlap 539.5, 763.0 and 396.9 ps, missing_pulse_ratio 1.10 at fast |

A repair must keep the flops' outputs apart without the inner nodes that share charge, for example a stack whose inner nodes are held by a precharge device between windows, and give win_n and sel_n capacitors without a later trigger.

## Runs

| Figure | Run |
|---|---|
| first three versions | detector bench in its 30 ns form and a waveform deck from its generated netlist, tt, 2026-12-22 from 20:17 to 20:37, schematic |
| table, this cell | detector bench, tt, slow and fast in one call, 2026-12-22 21:04, schematic (commit of this cell) |
| table, cell before | detector bench with the same deck without the sel port, tt and fast, 2026-12-22 20:48 (without trtol=1) |
| model gain and bandwidth | model bench, tt, slow and fast in one call, 2026-12-22 21:08 (this cell); tt and slow 21:14 (cell before, its own pump deck without sel's image) |
| thin gates | pfd_gates, fast, 2026-12-22 21:14 (this cell); cell before, fast, 21:00 |
| changes not kept | detector bench 21:22 to 21:39, model bench 21:32, pfd_gates fast 21:28, schematic |
