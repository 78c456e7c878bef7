# CPU time of the benches (loop_cpu, model_bench_cpu, dline_cpu)

The plan gives the loop bench 18 CPU minutes a corner, the model bench 5 and the dline bench 4 ("Verification and CPU time"). CPU time on this machine is not steady. In the CI runs of commits 7cf234d and 05af5bb (2026-12-22 from 01:04 and 04:14, clean clones) the dline bench took 1.9, 4.1 and 2.2 and then 2.0, 4.3 and 2.4 minutes at tt, slow and fast, although the later deck has one operating point fewer, and the loop bench 15.5, 15.4 and 18.2 and then 17.8, 17.5 and 19.7 with a run 0.3 ns shorter and the thermal kick added, which adds a 3 ns deck of three HBTs and one set of measurements. The CI run of commit 4c31d10 (from 04:45), whose benches are those of 05af5bb and gave the same figures to the printed digit, then took 18.9, 18.2 and 21.6 minutes for the loop bench, 4.9, 5.8 and 6.1 for the model bench and 2.0, 4.9 and 2.8 for the dline bench, 102.2 in all against 91.1. So a figure within about 15 % of its aim can land on either side of it from one run to the next.

## Loop bench

The loop bench's time covers its own fit, the model's settling run and the ten transistor cycles. Every time step of the whole deck sits at the 2 ps limit: in 12 ns at fast ngspice accepted 6051 steps and rejected none, with 3.6 Newton iterations and 24 ms a step (scratch run of the CI deck, 2026-12-22 02:58). So the run's CPU time follows its length, about 11 s a nanosecond at tt and slow and 12 s at fast, and the fit adds about 3 minutes.

### Attempt 1

The ten cycles replaced release 0.2's 161 ns run, which took 52 to 71 CPU minutes a corner. The CI runs of commits 94f6322 and cfc0fe7 (2026-12-21, clean clones) gave 985, 975 and 1044 s at tt, slow and fast.

### Attempt 2

The band plate bleeds, the ring's lag deck, the operating-point probe and the shared captured run came in. The CI runs of commits 15a9227 and 7cf234d gave 16.4, 16.2 and 18.8 and then 15.5, 15.4 and 18.2 CPU minutes. The lag deck and the probe account for under half a minute of the rise at fast.

### Attempt 3

The free-running segment started at 9 ns instead of 12, after the HBTs' thermal nodes had been kicked to the temperature of their own mean power. This would have saved 3 ns of the 86.5 ns run. It failed because the ring is still waking electrically until about 11 ns at slow (see "loop: the HBTs still warming through the ten cycles").

### Attempt 4

The reference took the phase that puts its captured edge right after the capture sequence, where it used to wait 3.5 ns for the next edge, and the run ended 0.7 ns after the last compared edge instead of 1 ns (83.1 ns instead of 86.5). The first measured cycle then ended 3 to 4 ps later at every corner: its own error was +12.3, +17.2 and +6.3 ps at tt, slow and fast against +8.6, +13.4 and +2.6 ps with the old phase, and spe_ps at tt rose from 4.9 to 7.6 ps, near its 8 ps limit (loop bench, 2026-12-22 from 02:51 and 03:11, schematic, both with the thermal nodes kicked). The capture's transient depends on the time between the vctrl charge and the capture, which the new phase cut from 11 to 7.5 ns, and we did not find why. The phase was reverted and the shorter end kept.

The model bench's filter deck now skips the Newton step that always failed, which saves about 4 s of the fit at every corner. The development runs were made with six or seven ngspice runs sharing the machine, where CPU time reads 5 to 15 % above that of a quieter machine, so the figure that counts is the CI run's in the README.

Result: after these attempts the loop bench still needs 18 to 22 minutes at fast (18.2, 19.7 and 21.6 in the three CI runs above). Most of what is left is the transistor run's 30.5 ns before capture, which the ring's wake, the thermal kick, the free-running segment and the capture sequence fill.

## Model bench

### Attempt 1

The ring was measured at the window's two ends with a centre check on bands 0 and 15, and at slow the operating point went to source stepping after a probe. The model bench went from 5.2, 11.0 and 5.4 minutes at tt, slow and fast to 3.9, 5.2 and 4.5 in the CI run of 7cf234d.

### Attempt 2

The decks sent to source stepping at slow run on KLU, and the filter deck skips the Newton step that failed at every corner. Ring runs sized from the period expected, which cut a quarter of their transient time, moved the ring's periods by up to 0.08 % and were not kept, because at fast, N = 16, the logic then chose icp 5 instead of 4 and the cold lock took 10.8 us. The CI run of 05af5bb took 4.1, 4.5 and 5.1 minutes, and the pump mirror fault's reruns 4.0, 4.3 and 4.6.

Result: slow came under the aim in the run of 05af5bb and fast was over it, and in the run of 4c31d10 both were over it with the same decks, inside the machine's spread. The fit's decks (six pump decks, memory, lag, filter and the ring) take nearly all of it.

## Dline bench

### Attempt 1

Each of the 32 band runs needs its own operating point, and at slow every one fails Newton and dynamic gmin stepping and is found by true gmin stepping, about 4.2 s each. A higher gmin, itl1 = 400, other gmin factors, spice3 gmin stepping and source stepping found no faster path ("dline bench: operating points at the slow corner").

### Attempt 2

Skipping the Newton step (noopiter) saved 3 % at slow but made the transients of tt and fast stop with a time step too small (scratch runs, 2026-12-22 from 02:36), so it was not kept. The deck now reads its supplies from the sources instead of an operating point of its own, one of 35.

Result: slow stays at 4.1 to 4.9 minutes against 4. A ring that runs on from band to band without a new operating point would remove most of the cost, but it moves the band figures by about 0.2 % toward the thermal steady state, so it is left for a decision on which figure the bands should give.

## The run of 2026-12-23

The CI run of commit 4787f90 took 103.5 CPU minutes, against 91.4 and 96.2 on 2026-12-22 with the same cells. The dline bench at slow took 272.7 s against 236.5 to 241.3 s before, while its old deck and its new command form, run side by side the same morning, took 273.6 and 275.3 s with the same iterations and time points (98,706 and 26,461 at tt), so the rise comes from the machine and not from the bench. No bench was changed to save time in this release.
