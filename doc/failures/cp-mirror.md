# cp: up and down currents 25 % apart

The first pump ran its Icp mirrors (lv NMOS w = 80u, l = 1u) in weak inversion with Vgs near 0.29 V. The copy that feeds the up-side PMOS diode then sat at 0.78 V of drain voltage against 0.29 V on the master, and drain-induced barrier lowering made the up current 15 to 25 % larger than the down current.

We narrowed the NMOS mirrors to w = 40u, l = 2u and the PMOS to w = 80u, l = 1u, so the master's Vgs (about 0.55 V) lies near the middle of the output window. The mismatch at the window centre (0.575 V) dropped to about 5 %, which the overlap trim covers.

## Runs

| Figure | Run |
|---|---|
| Vgs near 0.29 V, drain at 0.78 V, up 15 to 25 % high | not recorded. The first cut was never committed |
| Vgs about 0.55 V | not confirmed. No bench prints it |
| about 5 % at 0.575 V | detector (then named pfdcp, `mismatch_pct` at icp code 2), tt, schematic |
