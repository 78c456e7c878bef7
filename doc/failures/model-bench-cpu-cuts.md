# model bench: CPU cuts that moved a figure or cost more

The model bench took 264 s of CPU at tt, 586 s at slow and 336 s at fast (schematic, this machine, 2026-12-21), against an aim of 5 minutes a corner. The fit was most of it, and at slow the ring deck's operating points were most of the fit (see the note on the ring at the slow corner). These cuts were tried and not kept.

| Cut (schematic) | Result |
|---|---|
| ring at 80 and 70 steps a period, run lengths unchanged | periods up by up to 0.25 and 0.45 ps (band 15, slow), for about 11 % less time |
| ring runs that end one edge earlier | the period still drifts at the end of a run (band 15, slow, 0.80 V: 653.52, 653.29, 653.70, 654.08, 654.42 ps), so the mean moves by 0.27 ps |
| pump deck with KLU | no operating point at tt (singular matrix at a MOS noise node), no gain at slow |
| pump deck with source stepping in place of gmin stepping | no operating point at tt or slow |
| filter deck with the 16 static pump copies in one operating point | same currents to six digits, but 20.7 s against 10.2 s at tt, because each operating point of the larger circuit went through gmin stepping |

The pump runs stay one ngspice job each, because in a single job the operating point of the second run failed (see the note on the pump runs at the fast corner).

The ring's periods carry a discretisation error of their own. From the change between 80 and 100 steps a period, the 100-step figure is 0.37 to 0.44 ps long at band 15 and slow, and 0.07 to 0.17 ps at band 0, if the error goes with the square of the step. We left the step at 100 a period, because a finer one would cost the time that the other cuts save.
