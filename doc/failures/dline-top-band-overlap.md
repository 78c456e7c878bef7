# dline: top bands lost their overlap with the fan-out buffers

Once the fan-out buffers took the counter, detector cells, sampling flop and driver off fb, and the 40 fF of matching capacitance came off the stage 1 and stage 3 outputs, the ring ran much faster: band 0 reached 6.17 GHz at tt against 4.43 GHz before. The stage outputs then carried only about ten band units of their own capacitance, so one unit stepped band 0 to band 1 by 9.8 % while a band tuned 12.4 % over the window, and the two overlapped by 2.3 % against the specification's 3 %.

We put 40 fF of cap_cmim back as a floor on the stage 3 and stage 4 outputs, so the first unit is a smaller share of the ring's capacitance. It sits after tap2, which also moves tap2 earlier against fb and pays for the tap buffer's delay in the select window. Band 0 now spans 4.39 to 4.98 GHz at tt, the least overlap is 4.8 % at tt and 3.5 % at slow, and the bottom band comes down to 2.34 GHz at fast.

## Runs

| Figure | Run |
|---|---|
| 6.17 GHz, 9.8 % step, 12.4 % span, 2.3 % overlap | dline, tt, schematic, without the floor (not kept: three runs of that deck stopped on a time step too small) |
| 4.39 to 4.98 GHz, 4.8 %, 3.5 %, 2.34 GHz | dline, tt, slow and fast, schematic, with the floor |
