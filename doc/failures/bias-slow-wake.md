# bias: slow wake from standby

The first cut released its start-up device as soon as vbn passed about 0.6 V, because the sense transistor was a whole unit. The beta multiplier then crawled the rest of the way on its own loop gain, and vbn took 270 ns at tt to settle within 1 % after standby.

We made the core two units wide (200 uA), cut the vbn decoupling to 2.5 pF and shrank the sense device to a twentieth of a unit, so the start-up keeps pushing until the core is near 60 % of its current. Settling after standby was then 23 ns at tt and 125 ns at the slow corner. That cell was replaced later, because its cold wake was still too slow (see "bias: slow wake from a cold power-up").

## Runs

| Figure | Run |
|---|---|
| release near 0.6 V, 270 ns at tt | not recorded. The first cut was never committed |
| 23 ns at tt, 125 ns at slow | bias (`wake_standby_ns`), tt and slow, schematic of the cell as first committed. The runs are not recorded |
