# detector bench: one short run for every corner

The detector bench runs once a corner in CI, so its nine points (icp codes 1, 3 and 7 at vctrl 0.40, 0.55 and 0.70 V) and the missing reference pulse share one transient. The codes and vctrl step 2.5 ns after an event and hold for three events, of which the last is measured. The ring only gives its last two cycles before each event, which halves the time steps between events. The run is 213.5 ns at a 20 ps largest step and takes 90.5, 90.0 and 106.4 CPU seconds at tt, slow and fast (ngspice's analysis time, runs of 2026-12-22 21:39 and 21:45), against an aim of one minute.

## Cause

Three starts failed before this one.

| Start | What went wrong |
|---|---|
| each point from its own operating point, supplies at their levels, CML pairs rising from 0 V, as the model bench's pump deck does | no operating point: the temperature limiter received NaN and the matrix was singular in the detector cells' tails, with the ideal bias of this bench |
| 200 ps supply ramps, 20 ps largest step | time step too small in a CML buffer at 140 ps, inside the ramp (tt) |
| 2 ns ramps, detector enabled at 28 ns | ran at tt and fast, but the pump's replica had not come up: the charge at zero error read 9.5 to 10.8 fC at 35 ns and moved by 9 fC from one event to the next |
| 2 ns ramps, enabled at 58 ns | tt and fast ran, slow stopped with a time step too small in the CML buffers at the first event, at 59.97 or 60.12 ns, as sel's translator switched. A largest step of 10 ps, 200 ps ramps, a continuous ring, gear, and 5 fF on the translator's inputs each stopped as well |

## Fix

The bench keeps the 2 ns ramps and the enable at 58 ns, and sets trtol=1, which tightens trap's truncation-error control. Slow then runs through (detector bench, slow, 2026-12-22 21:01), as the ref_det bench did at its hot corner ("ref_det: the kit delay gate's inner nodes over the thin-gate rating"). When the slow point was tried with sel's image from an ideal source instead of the translator, it ran without trtol=1, so the stop comes with the translator's switching.

The points are still not settled after three events at every corner (span_settle_fc, 9.8 to 17.4 fC between the last two events of the worst point), because the pump's replica amplifier settles over several reference cycles (review_g2_pump_repair). More events per point would cost about 15 s a corner for each.

## Runs

| Figure | Run |
|---|---|
| operating point | ngspice on the bench's generated deck with op only, tt, 2026-12-22 20:25, schematic |
| 200 ps ramps | detector bench, tt, 2026-12-22 20:29 |
| enabled at 28 ns | detector bench, tt and fast, 2026-12-22 20:37 |
| slow stops | scratch copies of the bench, slow, 2026-12-22 from 20:46 to 21:00 |
| trtol=1 | scratch copy, slow, 21:01; the bench, tt, slow and fast in one call, 21:04 |
