# Static phase error of the transistor loop (spe_loop, dj)

The limits are 8 ps for the static phase error and 12 ps for the deterministic jitter at 3.2 GHz, both after trim.

## Attempt 1

Loop bench (`loop`) at every corner, schematic, with preset codes (tt: band 4, icp 3, trim 0; slow: band 0, icp 3, trim 63; fast: band 8, icp 3, trim 7), 20 reference cycles of settling and 8 measured.

| Corner | locked | spe_ps | dj_pp_ps | fb minus reference at the multiplexer |
|---|---|---|---|---|
| tt | 1 | 61.4 | 62.4 | -52 ps |
| slow | 1 | 236.2 | 237.5 | -223 ps |
| fast | 1 | 115.3 | 116.7 | not read |

The loop bench prints locked, spe_ps and dj_pp_ps. It does not print the last column, and how that was read from the same runs is not recorded.

The loop holds lock, but with the ring's own edge at the multiplexer's B input well before the reference. The select window has already switched the multiplexer to A, so the ring stalls until the reference edge arrives and the injected cycle is stretched by the static phase error (370 ps against 309 ps at tt, which the bench does not print but which agrees with the 61.4 ps). The detector and pump balance that early edge with an offset of their own. The detector bench alone measured -71 ps at tt and +126 ps at slow (schematic), and step 3 of the loop bring-up, with transistor detector and counter on a behavioural ring, settled toward +26 ps at tt with trim code 7 (its log was not kept). The offset therefore depends strongly on what drives the detector's inputs.

The deterministic jitter is this same stretched cycle, so it follows the static phase error.

Next: measure the trim's effect inside the transistor loop (two or three codes at tt), find the source of the large integrated offset (the pump's jump in the second cycle after enable is one suspect), and close the trim loop from the sampling flop once the logic exists.

## Attempt 2

The pump was rebuilt after the review of release 0.1 (complementary switch drive, a buffer that holds the dump node at vctrl, a replica loop that equalises up and down, mirrors biased while the pump is off, a 7-bit trim that flows only in the reset overlap), and the detector's input cells and translator were rebuilt so that the ring's gated pulse passes at slow. On the detector bench (tt, slow and fast, schematic, vctrl held) the untrimmed offset fell from 61 to 236 ps to -14.9, -1.3 and -21.0 ps, inside the trim's reach at every corner.

The loop bench in the two-run form at tt (development run, schematic; model settling run chose band 4, icp 2, trim 78) captured the ring, with 16 edges and one injection in each measured cycle, but did not lock. vctrl rose through the ten cycles while the ring's own edge came 12, 105, 129 and 149 ps before the reference, so the printed spe_ps (109.0) and dj_pp_ps (165.3) are those of a loop moving away from lock, not a static error. At slow and fast the bench stopped in the fit before any transistor run.

Next: find why the closed deck corrects the wrong way while the detector bench does not (doc/failures/loop-closed-sign.md), then measure the static error after trim.

## Attempt 3

The pump now starts after its replica loop has settled, the pump fit reads settled detector events, and the loop bench steers vctrl to lock with two open-loop points inside its transistor run (doc/runs/loop.md). The whole closed transistor run at tt (`make loop-full CORNER=tt`, schematic, with the earlier fit and trim 78) locked from a start 31.6 mV off and settled with the ring's own edge 5.7 ps after the reference: spe_ps 6.79 and dj_pp_ps 7.34, both inside the limits.

The loop bench's captured run in CI (commit adf6259, schematic) started within 1.4, 0.1 and 5.6 mV of lock at tt, slow and fast, but the cycle in which the pump starts ended 17.7 ps (tt) and 36.6 ps (fast) early, and the loop was still settling in the four measured cycles:

| Corner | Own errors before the step, ps | spe_ps | dj_pp_ps | locked |
|---|---|---|---|---|
| tt | -17.7, +7.7, -1.6, +0.4 | 3.2 | 10.5 | 0 |
| slow | -4.3, +16.0, +7.5, +10.5 | 8.8 | 19.4 | 0 |
| fast | -36.6, +7.7, -8.7, -9.5 | 14.9 | 20.1 | 0 |

Next: measure from the fifth edge after capture, so the loop has three cycles to settle from the pump's start, and find the source of that start's early cycle (listed as pump_start_transient). At slow the errors settle toward about +10 ps, which points at the trim that the slow fit gives.
