# dline: load PMOS off at the bottom of the window

In the first cut the stage load resistor was 350 ohm, then 560 ohm, close to the 0.3 V / (4 itail) that the lowest tail current needs. At the bottom of the vctrl window the replica amplifier then drove the load PMOS off, the swing fell with the current instead of holding, and the stage delay stopped following C/I. The top band tuned only 6 % against a band step of 9 %, which left gaps between bands.

We raised the load resistor to 800 ohm, so the PMOS conducts over the whole window at every corner and the replica holds the swing from an itail of 100 uA to about 220 uA.

## Runs

| Figure | Run |
|---|---|
| 6 % tuning against a 9 % step | not recorded. The first cut was never committed, and the corner is not stated |
| swing held from 100 uA to about 220 uA | not confirmed. No bench sweeps itail, and over the vctrl window the dline bench at tt gives 147 to 178 uA (see "vtoi: transconductor in weak inversion at low vctrl") |
