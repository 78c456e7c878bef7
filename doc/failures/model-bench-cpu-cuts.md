# model bench: CPU cuts that moved a figure or cost more

The model bench took 264 s of CPU at tt, 586 s at slow and 336 s at fast (schematic, this machine, 2026-12-21), against an aim of 5 minutes a corner. The fit was most of it, and at slow the ring deck's operating points were most of the fit (see the note on the ring at the slow corner). These cuts were tried and not kept.

| Cut (schematic) | Result |
|---|---|
| ring at 80 and 70 steps a period, run lengths unchanged | periods up by up to 0.25 and 0.45 ps (band 15, slow), for about 11 % less time |
| ring runs that end one edge earlier | the period still drifts at the end of a run (band 15, slow, 0.80 V: 653.52, 653.29, 653.70, 654.08, 654.42 ps), so the mean moves by 0.27 ps |
| pump deck with KLU | no operating point at tt (singular matrix at a MOS noise node), no gain at slow |
| pump deck with source stepping in place of gmin stepping | no operating point at tt or slow |
| filter deck with the 16 static pump copies in one operating point | same currents to six digits, but 20.7 s against 10.2 s at tt, because each operating point of the larger circuit went through gmin stepping |
| ring runs as long as the period expected (each band's first point from the band before, later points from the ratio between the same points there), with room for the start-up edge and four more | about 25 % less ring transient, periods moved by up to 0.05 % (tt), 0.04 % (slow) and 0.08 % (fast), but at fast the logic then chose icp 5 in place of 4 at N = 16, and cold_lock_us rose from 7.99 to 10.83 us |
| pump deck operating point from nodesets of every node at the tt solution | Newton still failed at tt and slow (1094 and 799 iterations of gmin stepping), and converged only at fast |

The pump runs stay one ngspice job each, because in a single job the operating point of the second run failed (see the note on the pump runs at the fast corner).

The ring's periods carry a discretisation error of their own. From the change between 80 and 100 steps a period, the 100-step figure is 0.37 to 0.44 ps long at band 15 and slow, and 0.07 to 0.17 ps at band 0, if the error goes with the square of the step. We left the step at 100 a period, because a finer one would cost the time that the other cuts save.

The ring-length cut was measured in the model bench's run of tt, slow and fast on 2026-12-22 (schematic), with every other fitted figure unchanged. The icp code that the logic picks at fast and N = 16 sits on a boundary that a ring change of under 0.1 % crosses, which is smaller than the ring's own step error above, so that row's margin at fast is narrower than its figure suggests.
