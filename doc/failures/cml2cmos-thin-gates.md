# cml2cmos: thin gates above their rating while vbn is low

In the translator bench (tt, schematic) with the old bias stand-in, vbn was still at 0.3 to 0.5 V for the first 3 ns after the supply ramp, and lp and ln of every translator sat at 1.8 to 2.3 V on the sg13_lv gates of the first stage. The divider's lower legs went to vss through an sg13_hv_nmos switch whose gate was vbn, so with vbn low the divider carried no current and lp followed the follower output. The same holds in standby, when vbn falls to 0.

We removed the switch and tied the lower legs to vss, keeping the 10 and 7 kohm legs. With vbn at 0 the followers now carry the divider current alone, and lp and ln settle at 0.76 and 0.86 V (tt, CML inputs at vdd33). They reach 1.01 V for a moment during the 0.5 ns vdd33 ramp, through the caps across the upper legs. The largest thin-gate voltage is now that of the second stage's gates, which the load resistors hold at vdd while the tails are off.

| Translator bench, schematic | Cold power-up (V) | Standby (V) |
|---|---|---|
| tt | 1.222 | 1.198 |
| slow | 1.161 | 1.119 |
| fast | 1.281 | 1.260 |
| tt at -40 C | 1.221 | 1.200 |

The cost is the divider current in standby, about 0.24 mA from vdd33 for each translator at tt.
