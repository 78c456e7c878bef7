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

The stack reads the flops' complements in place of both_n, each through two inverters of its own (below), and their fall still leads Q. win_n sits at the top of the stack, so reset_n is isolated from the inner nodes whenever the flops are being set, and arm sits at the bottom. The trigger is sel's image through three inverters, with no R-C delay. reset_n's capacitor went from 15 to 6 fF to take back the stack's drain, which restores the overlap.

| Figure (detector bench, one call at tt, slow and fast) | tt | slow | fast |
|---|---|---|---|
| overlap, cell before (ps) | 514.07 | not run | 372.88 |
| overlap, first form of this cell (ps) | 510.75 | 722.81 | 375.48 |
| overlap with the reference 95 ps late, first form (ps) | 509.29 | 720.64 | 374.27 |
| missing_pulse_ratio, cell before | 2.84 | not run | 4.57 |
| missing_pulse_ratio, first form | 0.82 | 0.75 | 0.98 |

## Gain lost to the stack's gates

The first form of the fixed cell took about 4 % off the detector's gain at tt and 8 % at slow: the model bench's fit read 0.828 and 0.733 (effective over static current at icp code 3) against 0.871 and 0.794 for the cell before, and the model's bandwidth at slow fell to 7.41 to 7.58 MHz, under the 8 MHz of its row. The stack's gates sat on the flops' Q_N outputs. In the kit's dfrbp, Q and Q_N are driven by two inverters from the same inner node, so a load on Q_N reaches Q. That load changed with the other flop's state, because the stack's devices share their source node, and so the set time of one flop moved with the other's edge.

Three changes were tried for the gain before the cause was found, and not kept, because each broke another figure.

| Change | Result |
|---|---|
| a stack of its own for each flop, win_n, arm, Q_N from the top | the gain came back at tt (icp 102.2 uA against 101.3 for the cell before) but the stacks' inner nodes, emptied during the window, shared charge with reset_n at the trigger: overlap 480.7 ps, and 443.8 ps with the reference 95 ps late (tt) |
| the same with Q_N in the middle, and an R-C in place of two inverters, or three inverters | overlap 534.4 ps at tt and 391.0 ps at fast, missing_pulse_ratio 0.83 and 0.99; the model bench's bandwidth at slow 7.66 to 7.98 MHz and its cold start at fast 10.51 us, both out of their rows |
| the shared stack with 1 um Q_N devices | overlap 539.5, 763.0 and 396.9 ps, missing_pulse_ratio 1.10 at fast |

We found the cause with the model bench's pump deck run alone at slow (icp 3, trim 64, 0.55 V). The table gives the difference of the flops' set times (dn less up, at half swing) for the two 20 ps events, whose errors at the detector's inputs are -17.70 and +22.29 ps, and the effective current relative to the cell before.

| Cell | dn less up (ps) | Span (ps) | up's clock to Q_N (ps) | Current |
|---|---|---|---|---|
| cell before | -17.68, +22.22 | 39.90 | 196.9, 196.8 | 1 |
| stack's gates on Q_N | -16.19, +20.16 | 36.35 | 225.8 (set second), 209.7 (set first) | 0.938 |
| reset_n at 15 fF again | -16.20, +20.15 | 36.35 | 225.8, 209.8 | overlap 817 ps |
| stack's Q_N gates tied to vss | -17.76, +22.31 | 40.07 | 196.9, 196.4 | overlap 835 ps |
| Q_N through two inverters each (kept) | -17.95, +22.57 | 40.52 | 213.5, 213.0 | 1.018 |

Putting reset_n back at 15 fF did not change the set times and stretched the overlap from 724 to 817 ps, so it was not kept. Tying the stack's gates off was only a check, which put the whole loss on the Q_N load. The kept cell reads each Q_N through two inv_1 of its own, so each flop sees one fixed gate. The lone reset does not wait for these inverters, because the flop that stays clear in a lone event has been clear since before the window. They add to the race with a late normal event, where overlap_late_ps stayed within 2.5 ps of its value before.

| Figure | tt | slow | fast |
|---|---|---|---|
| detector gain, cell before the lone reset | 0.871 | 0.794 | not run |
| detector gain, stack's gates on Q_N | 0.828 | 0.733 | not recorded |
| detector gain, this cell | 0.881 | 0.805 | 0.868 |
| model bandwidth, this cell (MHz) | 10.40 to 11.08 | 8.60 to 8.95 | 9.95 to 11.63 |
| model cold_lock_us, this cell | 9.867 | 7.987 | 8.907 |
| overlap, this cell (ps) | 510.79 | 721.01 | 376.38 |
| overlap with the reference 95 ps late, this cell (ps) | 506.96 | 720.25 | 375.07 |
| missing_pulse_ratio, this cell | 0.78 | 0.72 | 0.95 |

The gain is now 1.1 % over the cell before at tt and 1.4 % over at slow.

## Still open

The thin-gate nodes of the lone reset are over the rating at fast: sel_n 1.367 V, reset_n 1.334 V, win 1.322 V and win_n 1.322 V (pfd_gates), where the cell before had 1.301 V on the reset path. The inverters on Q_N add four more: up_q and dn_q 1.335 V, up_clear 1.349 V and dn_clear 1.323 V. With inv_2 in the second stage, up_q and dn_q fell to 1.324 V and up_clear to 1.339 V, but dn_clear rose to 1.326 V and win_n to 1.324 V, and every one stayed over the rating, so that cell was not kept (the gain and the ratio at fast did not change, missing_pulse_ratio 0.96).

## Runs

| Figure | Run |
|---|---|
| first three versions | detector bench in its 30 ns form and a waveform deck from its generated netlist, tt, 2026-12-22 from 20:17 to 20:37, schematic |
| table, first form | detector bench, tt, slow and fast in one call, 2026-12-22 21:04, schematic (commit 598704b) |
| table, cell before | detector bench with the same deck without the sel port, tt and fast, 2026-12-22 20:48 (without trtol=1) |
| model gain and bandwidth | model bench, tt, slow and fast in one call, 2026-12-22 21:08 (first form); tt and slow 21:14 (cell before, its own pump deck without sel's image) |
| thin gates | pfd_gates, fast, 2026-12-22 21:14 (first form); cell before, fast, 21:00 |
| changes not kept | detector bench 21:22 to 21:39, model bench 21:32, pfd_gates fast 21:28, schematic |
| set times and currents | the model bench's pump deck, run (3, 64, 0.55 V) alone, slow, reltol 1e-4, 2026-12-22 21:57 to 22:01, schematic |
| this cell | model bench, tt, slow and fast in one call, 2026-12-22 22:04; detector bench, tt, slow and fast in one call, 22:23; pfd_gates, fast, 22:16, which the thin gates of Still open come from; schematic (commit f1a466a) |
| inv_2 in the second stage | pfd_gates and detector bench, fast, 2026-12-22 22:19; the pump deck alone, slow, 22:19; schematic |
