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

| Figure (detector bench) | tt | fast |
|---|---|---|
| overlap, cell before (ps) | 514.07 | 372.88 |
| overlap, this cell (ps) | 512.75 | 380.06 |
| overlap with the reference 95 ps late, cell before / this cell (ps) | 503.95 / 509.65 | 365.68 / 377.38 |
| missing_pulse_ratio, cell before / this cell | 2.84 / 0.80 | 4.57 / 0.97 |

## Runs

| Figure | Run |
|---|---|
| first three versions | detector bench in its 30 ns form and a waveform deck from its generated netlist, tt, 2026-12-22 from 20:17 to 20:37, schematic |
| table | detector bench, tt and fast in one call, 2026-12-22 20:46 (this cell) and 20:48 (cell before, the same deck without the sel port), schematic |
