# dline: floating band plates made the whole deck's ring 3 % fast

The loop bench's whole deck ran its ring 3.1 % (tt), 6.0 % (slow) and 1.0 % (fast) faster than the fit's ring deck at the same band and vctrl (deck_over_fit 0.969, 0.940 and 0.990). The bias, the tail current and the stage swings were equal in the two decks, and a toggling reference on the multiplexer's A input changed nothing.

The difference was the start. The fit's ring deck starts from its operating point, where the bottom plate of every open band capacitor sits near 0.1 V. The whole deck powers up inside the run, and the vdd33 ramp lifts each floating plate through its capacitor to 2.8 to 2.9 V. There the open switch's drain junction is smaller, so an open bit loads the stage less. Only leakage brings the plate back, over microseconds, so a real chip would have drifted in frequency after every power-up, and the switch's thin-oxide drain sat above its rating.

The same ring deck at tt (band 5, 0.5727 V) shows it. From its operating point it runs at 312.5 ps for 15 ns. Started with uic under a 2 ns supply ramp it settles at 302.2 ps, with the open plates at 2.8 to 2.9 V (scratch decks made from the model bench's ring deck, 2026-12-21 from 21:40, machine clock, schematic).

## Fix

Each bottom plate bleeds to vss through rhigh sized with its capacitor (100 kohm for the unit, down to 12.5 kohm for eight units), so every plate settles in about 1.3 ns. With the bleeds the uic start settles at 309.3 ps by 10 ns, and the operating-point start gives 308.5 to 308.9 ps, so the two starts agree within 0.3 %. The plates still rise to about 1.4 V during a 2 ns ramp and fall to 0.1 V by 5 ns (same scratch decks, 22:15).

Two other sizes were tried on the dline bench at slow (2026-12-21 from 22:00, schematic). With twice the resistance (200 kohm for the unit) the band overlap fell to 2.55 % at the 0011 to 0100 carry, because a longer bleed puts more of its own capacitance on the plate and an open unit weighs more. With half (50 kohm) the bleeds' loss made the top bands' overlap 2.87 %. At 100 kohm the overlap was 2.95 %, so the unit capacitor was made 10 % larger than half of bit 1, which gives 3.34 %. A PMOS keeper to vdd was tried first and slowed the ring to 347 ps, because the model lumps half of its long channel's capacitance on the plate.
