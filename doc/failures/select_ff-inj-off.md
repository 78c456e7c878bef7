# select_ff: sel not solidly low with inj_en low

The first cut steered each AND tail with sg13_hv NMOS switches on inj_en, one into the lower pair and one into sel_p, and sel only reached -223 mV with inj_en low. Moving the switches under separate sources made it worse (-197 mV), which showed the real cause. With a tail off, the lower pair's emitters float, and every tap2 edge kicks charge through them into sel.

Both tails now stay on, and a third lower transistor per AND, whose base (force) a 6 kohm load holds 0.6 V under vdd33 while inj_en is low, takes the tail into the p-side cascode. With inj_en high force sits 1.8 V under vdd33, below every follower level. sel now holds -292 mV at tt (-266 mV fast, -312 mV slow), once the bench bias had also been fixed to settle before the measurement.

## Runs

| Figure | Run |
|---|---|
| -223 mV, -197 mV | not recorded. The first cuts were never committed, and the corner is not stated |
| -292 mV, -266 mV, -312 mV | select (`sel_max_inj_off_mv`), tt, fast and slow, schematic |
