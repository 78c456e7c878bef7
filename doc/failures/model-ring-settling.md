# model bench: ring periods read long or unsettled

The first ring deck of the model bench stepped vctrl from 0.80 to 0.575 to 0.35 V inside one run (band 4, slow, schematic). After each step the period kept moving for more than 3 ns (329 ps before the step, still drifting from 331 to 365 ps over the next 5 ns), because the delay line's swing replica settles slowly. Each band and vctrl point is now its own run from its own operating point, which starts the ring at its final tail current, and the period is the mean over at least three periods after the start-up edge.

A run's time step follows the period measured in the run before it. With the first estimate at 400 ps, band 0 at tt ran at 18 steps a period and read 245.3 ps against 241.4 ps at 72 steps a period (1.6 % long). The first estimate is now 180 ps, the fastest band at the fast corner, and every run takes at least 40 steps a period, which agreed with 72 steps within 0.1 %.
