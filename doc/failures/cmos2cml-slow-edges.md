# cmos2cml: slow CML edges from switched sinks

The first cut switched two sg13_hv unit arrays on and off with thin-oxide switches under them and took the outputs straight from the HBT cascodes. Each array carries about 360 fF of gate-source capacitance (our estimate), so its current faded out over 200 ps after the switch opened and the CML edges took 100 ps (20 to 80 %).

An sg13_hv NMOS pair cannot steer the current instead, because a 1.14 V gate (vdd at the slow corner) leaves no headroom for a unit tail. We kept the switched sinks as a level shifter with 0.4 V swing and added an HBT pair on a 15-unit tail as the output stage, which gives 30 to 40 ps edges into the full fan-out at tt. The falling edge is the slower one, 40 ps at tt and 46 ps at slow.

## Runs

| Figure | Run |
|---|---|
| current fading over 200 ps, 100 ps edges | not recorded. The first cut was never committed |
| 30 to 40 ps edges | refpath (`cml_rise_ps`, `cml_fall_ps`), tt, schematic |
| falling edge 46 ps | refpath (`cml_fall_ps`), slow, schematic |
