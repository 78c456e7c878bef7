# dline bench: short swing at the slow process and -40 C

At ss and -40 C, with the low supplies and the wcs resistors, capacitors and HBTs, six of the band bench's 32 runs oscillated with less than the bench's 0.3 V pp at fb: bands 0 and 1 at both window ends and bands 2 and 3 at 0.35 V, with 0.281 to 0.298 V. The deck counted them as failed runs and quit, so the post script did not run and the log gave no frequency for those bands.

## Fix

The deck writes every run that has edges to bands.csv with its frequency, its swing and whether it passed the swing check, and counts only runs without edges or that stopped in every try as failed. The post script prints every run with its swing, marks the short ones, prints short_runs, and then fails after the memory and CPU figures without the band rows, because a short band is dead for them. The swing check is unchanged.

A short run's period now sets the next run's step, as a working run's does, so at this corner bands 4 to 15 read up to 0.04 % from the earlier run (band 4 at 0.80 V gives 3.3663 GHz against 3.36752 GHz).

The short swing itself is the circuit's and is not repaired here (see signoff/pending).

## Runs

| Figure | Run |
|---|---|
| six runs counted as failed, no post | `signoff sim signoff/foydl.toml dline --corner slow --at temp=-40`, commit 42de8c1, schematic |
| 0.281 to 0.298 V in the six short runs, band 0 at 4.6170 and 3.9642 GHz, alpha 0.3608, no band rows, 224.9 CPU s | the same, commit 2be42fb, schematic |
