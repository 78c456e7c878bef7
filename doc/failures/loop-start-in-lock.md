# loop: the ten cycles cannot start from a stored operating point

We wanted the loop bench's ten transistor cycles to start in lock from an operating point, with no power-up inside the measured run. Two ways were tried at tt on the schematic (scratch decks made from the loop deck on 2026-12-21 from 17:09, machine clock; the decks are not kept).

First, the whole deck was powered up with the ring held at the multiplexer in capture (reference high until 2.5 ns, inj_en, capture and load high, pump off), with 2 ns supply ramps and a 20 ps largest step. That run is cheap (25 CPU s for 20 ns) and everything settles by 8 ns, the pump's match node included (0.7395 V from 8 ns on, against the 58 ns of a cold start with 10 ns ramps and a running ring). Its last time point was written out for every node.

Second, a run was started from that state. As a DC operating point with every node given as a nodeset (and vctrl by .ic), ngspice failed in gmin and source stepping after 162 CPU s. As `uic` with every node given by .ic, it stopped at its first step with a singular matrix, because the devices' internal nodes (the HBTs' collci, bi, bp and substrate nodes, the PSP and resistor models' internal nodes) cannot be named in .ic and start at zero while the terminals sit at 3.3 V. With KLU, an .ic on a node that only resistors touch (the delay line's replica divider, the preset ladder) is also refused.

So the bench powers up inside the measured run after all, but with 2 ns ramps, the preset DAC holding the model's vctrl and the ring running free, and measures the ring's period over 16 cycles from 6 ns. The fitted curve scaled by that period gives the lock vctrl for the model's predicted error, the DAC lets go, a bench charge moves vctrl there, and the ring is captured about 21 ns into the run. The ten reference cycles follow. A run with the ring held in capture from the start and a 20 ps step failed at the serializer load's HBT (timestep too small) when the reference fell with a 10 ps or 20 ps step, so the whole run keeps the 2 ps step.
