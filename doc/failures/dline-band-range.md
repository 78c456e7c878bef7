# dline: band range did not fit the corners

The first working cut spanned 2.1 to 4.4 GHz at tt, but the same codes ran about 23 % slower at the slow corner and 25 % faster at the fast corner, so the top band reached only 3.36 GHz at slow and the bottom band stayed near 2.6 GHz at fast.

Raising the stage current with the loads scaled to match did not speed up band 0 at all, because its delay was set by capacitance that scaled with the devices: the wide load PMOS and the off band switches in series with their capacitors.

We moved the replica amplifier's input pair down behind two followers, so vgate can reach 1.3 V and a 24u PMOS does the work of a 60u one, and narrowed the switches to 2u a unit. With the fixed capacitance cut we could set the top-band step (about 7 %) against the band's tuning (about 14 %), and 40 fF on the stage 1 and stage 3 outputs now matches the loads that tap2 and out carry outside the cell. The committed cell spans 1.722 to 4.427 GHz at tt, reaches 3.319 GHz at slow and comes down to 2.233 GHz at fast.

## Runs

| Figure | Run |
|---|---|
| 2.1 to 4.4 GHz, 23 % and 25 %, 3.36 GHz, 2.6 GHz | not recorded. The first working cut was never committed |
| top-band step about 7 %, band tuning about 14 % | not confirmed. The run and its corner are not recorded |
| 1.722 to 4.427 GHz, 3.319 GHz, 2.233 GHz | dline (`band_low_ghz`, `band_high_ghz`), tt, slow and fast, schematic |
