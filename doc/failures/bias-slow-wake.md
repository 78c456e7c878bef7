# bias: slow wake from standby

The first cut released its start-up device as soon as vbn passed about 0.6 V, because the sense transistor was a whole unit. The beta multiplier then crawled the rest of the way on its own loop gain, and vbn took 270 ns at tt to settle within 1 % after standby. We made the core two units wide (200 uA), cut the vbn decoupling to 2.5 pF and shrank the sense device to a twentieth of a unit, so the start-up keeps pushing until the core is near 60 % of its current. Settling is now 23 ns at tt and 125 ns at the slow corner.
