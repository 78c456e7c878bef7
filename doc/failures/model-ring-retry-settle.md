# model bench: ring retries over the CPU budget at the fast corner

Once the pump deck ran at the fast corner, the whole model bench took 578 s of CPU there (fit 570 s, schematic), against an aim of about 8 minutes. At fast the ring deck loses its operating point at 11 of its 48 points, and each of them is run again on its own, with vctrl ramped from another point and the period read after 8 ns. Those retries, each about 10 ns of ring at a step of a fortieth of a period, took a large part of the fit.

The retries' own waveforms show that 8 ns is far more than the ring needs. We read the period of every retried point again from its table, from the edges after a later and later start:

| Point (fast, schematic) | after 3 ns | after 4 ns | after 8 ns |
|---|---|---|---|
| band 1, 0.35 V | 221.25 ps | 221.22 ps | 221.22 ps |
| band 7, 0.575 V | 292.53 ps | 292.52 ps | 292.52 ps |
| band 9, 0.35 V | 351.98 ps | 351.97 ps | 351.96 ps |
| band 14, 0.80 V | 369.20 ps | 369.21 ps | 369.21 ps |
| band 15, 0.80 V | 382.63 ps | 382.57 ps | 382.56 ps |

Every one of the 11 points agreed within 0.1 ps between 4 and 8 ns. A retry now reads its period after 4 ns, which shortens its run by about 40 %. In the next run at fast the same 11 points needed retries (12 jobs), every period agreed with the earlier run within 0.03 ps, and the bench took 516 s of CPU (fit 508 s). That is still a little above the aim, and most of it is the main ring deck and the retries.
