# vtoi: transconductor in weak inversion at low vctrl

The first V-to-I had its lv NMOS gate directly on vctrl with source degeneration. Near 0.35 V the device was in weak inversion, so nearly all of the current change came in the upper half of the window, and the tuning gain varied by more than 2:1 across it.

We now shift vctrl up by one PMOS Vgs (a follower in its own well, to avoid body effect) and drive a degenerated hv NMOS, which keeps the transconductor in strong inversion over the whole window. itail is now close to linear in vctrl, rising from 147 to 178 uA over the window at tt on a floor of one unit.

## Runs

| Figure | Run |
|---|---|
| gain varying by more than 2:1 | not recorded. The first cut was never committed, and the corner is not stated |
| close to linear | not confirmed. The dline bench reads itail only at the two ends of the window |
| 147 to 178 uA | dline (`itail_low_ua` at 0.35 V, `itail_high_ua` at 0.80 V), tt, schematic |
