# loop: pump enabled before its replica loop had woken

The ten-cycle transistor run of the loop bench (tt, schematic, band 4, icp code 2, trim 78, preset code 32 held until the pump starts) captured the ring in every cycle, but vctrl started 19.2 mV above the lock value and rose at every detector event while the ring's own edge came earlier and earlier. We reran the same deck with the detector and pump nodes saved, and it gave the same waveforms. The detector saw the right sign in every event. The ring's cell raised fb_pfd 168 ps after the ring's own edge and the reference cell raised ref_pfd 164 ps after the reference edge, dn rose first by the error, and skipped stayed below 1 mV. The charge on vctrl was still positive for the first four events.

| Reference edge (ns) | Own error (ps) | dn leads up (ps) | Charge on vctrl (fC) | match (V) | dump - vctrl (mV) |
|---|---|---|---|---|---|
| 30.90 | -12.4 | 6.6 | +18.2 | 0.260 | 54.6 |
| 35.90 | -104.7 | 100.5 | +9.4 | 0.385 | 47.0 |
| 40.90 | -128.9 | 124.5 | +8.0 | 0.486 | 43.2 |
| 45.90 | -148.8 | 144.3 | +4.7 | 0.584 | 39.5 |
| 50.92 | -184.3 | 179.9 | -5.6 | 0.666 | 29.2 |
| 55.92 | -164.6 | 160.3 | -11.5 | 0.716 | 14.0 |
| 60.92 | -144.2 | 139.7 | -11.8 | 0.732 | 7.0 |
| 65.92 | -115.4 | 111.0 | -9.6 | 0.735 | 6.7 |

The charge is the change of vctrl from 0.3 ns before the reference edge to 2.5 ns after it, times the fitted filter capacitance (705 fF). The fitted pump (81.7 uA effective at icp code 2, balance at -1.7 ps with trim 78) predicts -8.4 fC for -105 ps, and the last two events agree with it within 0.4 fC.

## Cause

The pump's replica loop had not settled when the pump was enabled at 28.1 ns. Its control node (match) sat at 0.03 V until 25 ns, because the replica's middle node is tied to dump through 10 kohm and dump itself only reached vctrl at about 28 ns. match then rose at about 20 mV/ns and reached its final 0.736 V near 60 ns. While match is low, the thick-oxide adjust devices in the down path and in the trim sink are nearly off, so the up current wins through the whole 0.47 ns reset overlap. We did not probe their currents. That added about +18 fC to every event until match passed 0.6 V, which outweighed the -1 to -12 fC that the error asked for. The sign turned at the event at 50.9 ns, where match was 0.67 V. The 20 ps reference step came just before that event and is worth only about 1.6 fC, so it does not explain the turn.

The same wake gave the start offset. With the DAC still holding, vctrl crept from 0.534 V at 22 ns to 0.553 V at 28 ns while dump rose from 0.10 to 0.57 V, and it reached 0.572 V at the moment the bench samples it. The bench's kick (2.04 fC, 2.9 mV) is only a small part of the 19.2 mV.

The other suspects are ruled out by the same run:

| Suspect | Evidence |
|---|---|
| ring's gated pulse (fb and sel) | sel opened 54 to 57 ps before the own edge in every cycle, and fb_pfd followed the own edge by 168 ps, 4 ps later than ref_pfd followed ref |
| skip input | skipped never rose above 1 mV after the pump started |
| pump_en timing | pump_en rose 2.8 ns before the first event, and no up or dn pulse came outside the reference events |
| bench kick | 2.9 mV, ended 1.6 ns before the first event |
| up and dn wiring | dn led up by the error in every event, and the charge followed the error once match had settled |

## Test of the fix

A copy of the deck with the capture sequence, the DAC release, the kick and the pump start all moved 25 ns (five reference cycles) later was run to 73 ns at tt on the schematic. match was 0.707 V when the pump started and 0.726 V at the first event, and the loop corrected the right way.

| Reference edge (ns) | Own error (ps) | Charge on vctrl (fC) | Fitted pump (fC) | match (V) |
|---|---|---|---|---|
| 55.92 | -3.4 | +0.3 | -0.1 | 0.726 |
| 60.92 | -32.8 | -2.8 | -2.5 | 0.734 |
| 65.92 | -21.7 | -2.0 | -1.6 | 0.737 |
| 70.92 | -18.2 | -1.6 | -1.3 | 0.737 |

The later start is confirmed at tt only. Slow and fast were not run, and the wake of match is likely longer at slow. We did not separate how much of the extra charge came from the down path's adjust device and how much from the trim sink.

## Proposed fix

The bench should enable the pump only after match has settled, so that the ten cycles start in lock as the specification asks. Moving the sequence 30 ns later costs about 11 minutes of CPU a corner (22.5 s per ns of deck at tt), which takes the ten-cycle run from 27 to about 38 minutes. Starting match at its settled value by `.ic` does not serve. A run to 42.5 ns at tt on the schematic with match and the inner node of its capacitor set to 0.736 V kept match at 0.60 V through power-up, but the replica amplifier then pulled it down to 0.525 V while dump was still low. The events at 30.9, 35.9 and 40.9 ns gave +15.1, +4.7 and -3.0 fC for errors of -6.8, -80.3 and -91.8 ps, and vctrl started about 8 mV high. The dump buffer, which follows vctrl only from about 27 ns, sets the wake, so a faster wake must start there. The logic must also hold pump_en low until the replica loop has settled. That took about 45 ns after the supplies were up at tt. The wake at slow and the wake after standby were not run, and they must set the real figure.

Two smaller findings came out of the later run. The DAC held 0.540 V at code 32, not the 0.550 V that the bench takes from the open-loop run, so the kick aimed 10 mV short. The ring at 0.542 V was still about 2 ps a period fast, so the lock vctrl lies below the 0.5531 V that the bench extrapolates linearly from the open-loop points at 0.62 and 0.65 V.

## Fix

The loop benches now capture on the first reference edge after 55 ns, so the pump starts near 58 ns, when match has settled at tt. The open-loop run's two points start at 36 ns, after the dump buffer's wake has stopped lifting vctrl under the DAC (it held 0.553 V at 28 to 31 ns and 0.540 to 0.541 V from 37 to 52 ns at code 32, tt), so the DAC voltage that the ten-cycle run starts from is the one that the open-loop run measured. The ten-cycle run prints match at the pump start and at its end. The logic needs no change, because its first pump_en comes at least 0.5 us after reset and 0.3 us after wake.

