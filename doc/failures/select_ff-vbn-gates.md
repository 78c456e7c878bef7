# select_ff and counter: tail gates switched from vbn

Three switched current sinks took their gate drive from small inverters supplied from vbn, the bias line that feeds every tail in the IP. They are the hold units in the select flop (XMhi, switched at capture), the clear units in the counter (XMci, switched by load) and the counter's three feedback tap tails (XMt6 to XMt8, switched when nsel moves). Each rising gate was charged from vbn and each falling gate was emptied into vss, so every mode change took charge from the bias line for good and disturbed every tail in the IP.

The tap tails were switched at the gate because an earlier tap switch in series with the tail ate 0.1 V of its overdrive. The unselected tap pairs are left with floating emitters, which is harmless in a transient.

## Fix

Every switched unit now keeps vbn on its gate and is switched at its source by a thin-oxide NMOS driven from 1.2 V logic, the pattern that the select flop's force path already uses.

| Block | Units | Switch | Gate of the switch |
|---|---|---|---|
| select_ff | XMhi, 2 units | XMhs, 4 um | hold_qn of the capture flop |
| counter | XMci, 4 units | XMcs, 8 um | load_n, a kit inverter on load |
| counter | XMt6, XMt7, XMt8, 3 units each | XMs6 to XMs8, 24 um | len12, len14 and len16 from the length decode |

The tap switches are wide, so the selected unit keeps most of its overdrive, and the unselected emitters float as before. A switched node rises only to about vbn minus a threshold, so the thin oxide of the switches stays within its rating.

## Results

The select bench and the counter bench feed vbn from a buffered diode through 10 ohm, which is far stiffer than the bias cell, so the excursion they print is small and is set mostly by the ring's edges. The charge from vbn over the same window is the clearer figure. In the select bench a capture (load, inj_en and capture rising) and a release (their fall) each switch the counter's clear units and the select flop's hold units.

| Figure (schematic) | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| select, vbn excursion at capture (mV) | 3.02 / 2.96 | 2.03 / 1.99 | 2.09 / 2.05 |
| select, charge from vbn at capture (fC) | -19.6 / -80.8 | -11.1 / -78.4 | -16.3 / -73.6 |
| select, vbn excursion at release (mV) | 2.19 / 2.13 | 2.03 / 1.94 | 2.20 / 2.30 |
| select, charge from vbn at release (fC) | 209 / 98 | 215 / 95 | 205 / 100 |
| counter, vbn excursion as load falls, N = 16 (mV) | 2.39 / 4.20 | 2.16 / 3.54 | 2.47 / 4.55 |
| counter, charge from vbn as load falls, N = 16 (fC) | 131 / 61 | 131 / 56 | 132 / 66 |
| counter, clear release after load falls, N = 16 (ps) | 582 / 215 | 584 / 255 | 571 / 191 |
| counter, tap swing, N = 12, 14, 16 at 3.2 GHz (mV) | 352, 353, 348 / 342, 343, 338 | 378, 380, 375 / 366, 367, 361 | 326, 327, 322 / 318, 319, 314 |

Before the change a capture and a release together drew about 190 to 200 fC from vbn at every corner, and it went to vss. Now the switched units' channel charge goes back and forth, -74 to -81 fC at capture and +95 to +100 fC at release. That is still close to a hundred fC on each edge. The switched units are 1 um long because they were copied from the matched tails, but their current only has to take clear and hold below the follower levels, so units of a fifth of the gate area would cut this charge by about five. That has not been tried.

In the counter bench the charge as load falls is halved, but the excursion grows from about 2.4 to 4.2 mV at tt, because the clear units are now turned on by a kit inverter on load instead of the small vbn-supplied one, and they take their charge in a shorter time. The clear lets go 330 to 380 ps sooner, which only widens the 1 ns that capture leaves. In the select bench every window margin, the capture figures and the largest Vce (1.20 to 1.24 V) are unchanged within 0.7 ps and 1 mV at every corner. The bench's measure at the skipped edge fails before and after, as the pending list records for its skip case. In the counter bench the counts are unchanged at every corner (12, 14 and 16, first tc 11, 13 and 15 edges after load), and the largest Vce stays at 1.22 V. The tap switches cost the selected unit 8 to 14 mV of its swing (about 3 %), more than the few mV that the switch's 10 ohm alone would give.

## Runs

| Figure | Run |
|---|---|
| select before | select, tt, slow and fast in one call, schematic, from Tue Dec 22 07:03 UTC 2026 |
| select after | select, tt, slow and fast in one call, schematic, from Tue Dec 22 08:06 UTC 2026 |
| counter before | counter, tt, slow and fast in one call, schematic, from Tue Dec 22 07:05 UTC 2026 |
| counter after | counter, tt, slow and fast in one call, schematic, from Tue Dec 22 08:46 UTC 2026 |
