# cmos2cml: operating point lost on a floating emitter

With its switch open, each level-shift cascode HBT had nothing below its emitter but an array in cut-off. ngspice then failed the operating point at the slow corner (the HBT thermal node went to NaN) whenever the bias cell was in the same deck. The failing runs are not recorded. Of the block benches, refpath is the one that holds cmos2cml together with the bias cell (schematic).

Each cascode emitter now has a keep-alive unit that always conducts, which also shortens the turn-on. The operating point of a deck that holds the bias cell can still fail, so the refpath and driver benches ramp vdd and vdd33 from zero over 5 ns and let the start-up circuit bring the bias up.
