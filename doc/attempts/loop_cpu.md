# CPU time of the loop bench (loop_cpu)

The plan gives the loop bench 18 CPU minutes a corner, its own fit, the model's settling run and the ten transistor cycles included ("Verification and CPU time"). Every time step of the whole deck sits at the 2 ps limit: in 12 ns at fast ngspice accepted 6051 steps and rejected none, with 3.6 Newton iterations and 24 ms a step (scratch run of the CI deck, 2026-12-22 02:58). So the run's CPU time follows its length, about 11 s a nanosecond at tt and slow and 12 s at fast, and the fit adds about 3 minutes.

## Attempt 1

The ten cycles replaced release 0.2's 161 ns run, which took 52 to 71 CPU minutes a corner. The CI runs of commits 94f6322 and cfc0fe7 (2026-12-21, clean clones) gave 985, 975 and 1044 s at tt, slow and fast.

## Attempt 2

The band plate bleeds, the ring's lag deck, the operating-point probe and the shared captured run came in. The CI runs of commits 15a9227 and 7cf234d gave 16.4, 16.2 and 18.8 and then 15.5, 15.4 and 18.2 CPU minutes. The lag deck and the probe account for under half a minute of the rise at fast.

## Attempt 3

The free-running segment started at 9 ns instead of 12, after the HBTs' thermal nodes had been kicked to the temperature of their own mean power. This would have saved 3 ns of the 86.5 ns run. It failed because the ring is still waking electrically until about 11 ns at slow (see "loop: the HBTs still warming through the ten cycles").

## Attempt 4

The reference took the phase that puts its captured edge right after the capture sequence, where it used to wait 3.5 ns for the next edge, and the run ended 0.7 ns after the last compared edge instead of 1 ns (83.1 ns instead of 86.5). The first measured cycle then ended 3 to 4 ps later at every corner: its own error was +12.3, +17.2 and +6.3 ps at tt, slow and fast against +8.6, +13.4 and +2.6 ps with the old phase, and spe_ps at tt rose from 4.9 to 7.6 ps, near its 8 ps limit (loop bench, 2026-12-22 from 02:51 and 03:11, schematic, both with the thermal nodes kicked). The capture's transient depends on the time between the vctrl charge and the capture, which the new phase cut from 11 to 7.5 ns, and we did not find why. The phase was reverted and the shorter end kept.

The model bench's filter deck now skips the Newton step that always failed, which saves about 4 s of the fit at every corner. The development runs were made with six or seven ngspice runs sharing the machine, where CPU time reads 5 to 15 % above that of a quieter machine, so the figure that counts is the CI run's in the README.

Result: after these attempts the loop bench still needs about 18 minutes at fast. Most of what is left is the transistor run's 30.5 ns before capture, which the ring's wake, the thermal kick, the free-running segment and the capture sequence fill.
