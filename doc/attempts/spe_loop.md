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
