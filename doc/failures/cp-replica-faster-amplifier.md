# cp: a faster replica amplifier that rang

At the slow corner the replica loop of the second repair still moves for two to three reference cycles after each of the detector bench's vctrl steps, so the charge per event at 0.70 V is not settled when the bench reads it. We doubled the replica amplifier's tail to 320 uA (and its loads with it), which doubles the loop's transconductance with r_mid's 1 pF unchanged.

The loop did settle faster after enable, but it rang after each vctrl step, and the figures were mixed. At icp code 1 the span of the charge over 0.40 to 0.70 V went from 3.89 to 2.43 fC at slow but from 0.50 to 0.67 fC at tt and from 0.30 to 0.46 fC at fast. The current between events grew from -23 to -45 nA at tt and from 120 to 133 nA at slow. The same 320 uA tail with 2 pF from r_mid to out, for the 160 uA loop's speed with half the lag of r_mid behind a step, woke more slowly at slow (the first six cycles after enable drifted from -21 to -0.9 fC in a scratch transient of the pump alone) and settled no faster after the steps. The second repair kept the 160 uA tail and 1 pF.

## Runs

| Figure | Run |
|---|---|
| 320 uA tail: spans 0.67, 2.43 and 0.46 fC, -45 and 133 nA | detector bench, tt, slow and fast, icp code 1, 2026-12-22 15:55, schematic |
| 160 uA tail: spans 0.50, 3.89 and 0.30 fC, -23 and 120 nA | detector bench, tt, slow and fast, icp code 1, 2026-12-22 15:48, schematic |
| 320 uA with 2 pF | scratch transient of the pump alone, slow and tt at code 1, fast at code 7, 2026-12-22 about 16:03, schematic |
