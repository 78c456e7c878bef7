# loop: slow wake after a cold start

The first transistor run from a cold start (loop bench, tt, schematic) showed the ring 35 % slow and almost without tuning 30 ns after power-up. vbn sat near 0.24 V for 7 ns and reached its value only after about 25 ns, and the delay line's replica amplifier then slewed its 0.6 pF compensation capacitor with one unit of current, so the PMOS loads stayed off for another 10 ns. Each nanosecond of the whole deck cost about 8 s of CPU, so this wake would have added minutes to each of the bench's three runs. The log of that run was not kept, so these figures are not recorded.

The bias start-up and the replica were both reworked to settle within a few nanoseconds of power-up (see "bias: slow wake from a cold power-up" and "dline: swing replica slow to wake").
