# model bench: bandwidth rows that move by a whole code step

The model bench prints bandwidth_mhz at the icp and trim codes that the model's own calibration chose. Those codes depend on the fitted ring to a few hundredths of a picosecond, so a row jumps whenever the calibration lands on the other side of a step. We moved every period in the ring table of a parameter file by the same small amount, far inside the ring fit's accuracy, and ran the model's cold start and bandwidth again (parameter files of the model bench at commit 4684bda, schematic, 2026-12-21):

| Corner, N | Ring moved by | Codes chosen | bandwidth_mhz |
|---|---|---|---|
| slow, 14 | 0 | icp 7, trim 76 | 7.955 |
| slow, 14 | -0.05 ps | icp 7, trim 77 | 8.255 |
| slow, 12 | 0 | icp 7, trim 76 | 8.461 |
| slow, 12 | -0.05 ps | icp 7, trim 75 | 7.958 |
| tt, 12 | 0 | icp 5, trim 75 | 10.037 |
| tt, 12 | +0.10 ps | icp 6, trim 75 | 11.968 |
| fast, 16 | 0 | icp 5, trim 82 | 12.745 |
| fast, 16 | +0.05 ps | icp 4, trim 83 | 10.865 |

At slow the rows lie on the specification's lower bound of 8 MHz, so a change of 0.05 ps in the ring decides whether the bandwidth row passes. Two fits of the same circuit can therefore only be compared on these rows up to one code step. The cause is the calibration's choice between neighbouring codes, not the fit, and it is not fixed here.
