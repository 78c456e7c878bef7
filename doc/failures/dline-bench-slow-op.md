# dline bench: operating points at the slow corner

At the slow corner every one of the dline bench's 35 operating points fails Newton and dynamic gmin stepping and is found by true gmin stepping, about 4.2 CPU s each, so the operating points take about 147 s of the bench's 248 s there (CI run of 7cf234d, schematic). At tt and fast Newton converges in 13 iterations. In single operating points of the bench's first run at slow on 2026-12-22 (schematic), source stepping on KLU failed in 2 of 35 runs of the whole deck, which then went on to a transient operating point that failed, and without KLU it failed on the first run. A gmin of 1e-9 or 1e-8, itl1=400, gminfactor of 3, 30 or 100 and spice3 gmin stepping (gminsteps=4 or 10) found no faster path. So the deck keeps gmin stepping.

A ring that runs on from one band to the next, with no operating point of its own, would avoid these costs, but its period is then near the thermal steady state. In 14 ns runs from the operating point (slow band 15 at 0.35 V, slow band 7 at 0.80 V, fast band 0 at 0.80 V) the period settled 0.2 to 0.23 % above the figure that the bench reads from the first periods, so that change is left for a decision on which figure the bands should give.
