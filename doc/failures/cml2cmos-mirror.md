# cml2cmos: thick-oxide mirrors too slow

The first translator steered the tail of an HBT pair through sg13_hv_pmos diode mirrors on vdd33 and brought the currents down to a 1.2 V comparator through sg13_hv_nmos mirrors. At 400 uA the thick-oxide PMOS runs at low overdrive and its diode nodes settled in about 100 ps each, so the delay was 280 ps and a 120 ps input pulse never reached the output.

We replaced the mirrors with sg13_hv_nmos followers and an rppd divider (with cap_cmim across the upper legs) that brings the signal to about 0.8 V, followed by two thin-oxide gain stages. The delay is now 146 ps at tt and the 120 ps pulse passes through cml2cmos. Note that the same pulse through a whole pfd_in cell still gives no output at -40 C (translator bench, tt), which stands as an open item.

## Runs

| Figure | Run |
|---|---|
| 100 ps diode settling, 280 ps delay | not recorded. The first cut was never committed |
| 146 ps delay, 120 ps pulse passes | translator (`c2c_delay_ps`, `c2c_width_ps`), tt, schematic. The bench runs at 125 C and at -40 C, and which of the two gave 146 ps is not recorded |
