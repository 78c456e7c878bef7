# Whole closed transistor loop

`benches/loop_full.py` is release 0.1's loop run carried over to the release 0.2 cells. It takes a corner's band, icp and trim codes from the model's calibration, as the loop bench does, finds the vctrl for 3.2 GHz in the same open-loop transistor run, and then runs the whole transistor deck closed from a cold power-up. The preset DAC holds vctrl through power-up at the code nearest 15 mV above the lock value, the ring is captured on a reference edge as the logic would do it, and the pump starts half a reference cycle later. The run settles for 20 reference cycles and is judged on the last 8 with the same lock rules as the loop bench. It takes over 30 CPU minutes a corner, so no row names it and CI does not run it. It runs as `make loop-full CORNER=tt` (slow, fast).

## Runs

No run of `loop_full` on the release 0.2 cells has finished yet. The cells landed at 23:28 on 2026-12-20 (machine clock), and the three loop bench runs, which take about 45 minutes a corner, used the machine's three simulation slots until after 01:00, so the whole closed runs (about 70 CPU minutes a corner with the fit and the open-loop run) were not started. One earlier attempt at tt, on cells that were still changing, was stopped before its closed run ended, because it enabled the pump before the captured edge (see the failure note "loop: pump enabled before the captured edge"), so it is not a record.

| Corner | View | Result | CPU time |
|---|---|---|---|
| tt | schematic | not run | |
| slow | schematic | not run | |
| fast | schematic | not run | |
