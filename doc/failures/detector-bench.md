# detector bench: operating point, charge windows and a slow-corner time step

With a rebuilt pump and CML buffers in front of the input cells, the detector bench's operating point failed at tt (schematic). Gmin and source stepping ended in NaN at the HBTs of the input cells, and the transient operating point then stalled. A deck with a single pump converged while one with two pumps did not, so the fault was in the solver's start, not in the circuit. The bench now ramps both supplies from zero in 200 ps, with every CML source referred to vdd33, so the operating point at time zero has every node at 0 V. A ramped source that was referred to ground first drove 3 V into bases whose collectors were still at 0 V and stopped the run at its first time point. From a cold start the replica loop needs about 40 ns at tt and longer at slow, so the detector is enabled at 60 ns and the first reference edge comes at 65 ns.

The first version of the bench integrated the source current over whole reference cycles. The trim and vctrl steps fell inside those windows, so the charge that moved the filter capacitor (0.45 pF times the step) was read as pump charge: 123 fC at trim code 127 and -234 fC at 0.40 V (tt, schematic). The windows now run from 1 ns before each reference edge to 1.5 ns after it, and every step falls 2.5 ns after an edge, outside them.

At the slow corner the transient stopped with a time step of 1e-23 s at the HBT of the reference buffer, on a reference edge (50 ns in one run, 75 ns in the next). The deck now sets gmin = 1e-10 and rshunt = 1e10, which add at most 0.1 nA to any node, and the slow run completes.
