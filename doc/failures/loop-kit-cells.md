# loop: kit cells missing from the netlist

The first transistor loop stopped at `unknown subckt sg13g2_nor2_1`. signoff's netlist for a command bench holds the listed leaf cells and the kit cells that they use, but counter, select_ff and pfd_in are parents that use kit gates themselves. The loop deck now includes the kit's standard-cell netlist after signoff's netlist, and ngspice ignores the definitions that it has already read. The top cell also lost the kit inverter that had gated vtoi, whose enable is tied to vdd until standby exists.
