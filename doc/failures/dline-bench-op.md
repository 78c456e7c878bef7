# dline bench: operating point failed at some corners

The ring's operating point failed to converge in some runs of the dline bench on the schematic (gmin and source stepping both ended in NaN), first at tt with vctrl = 0.80 V, then at the slow corner for every code. The delay line and the V-to-I each converged alone, so the fault was in the solver's path, not in a circuit without a solution. The failing runs and the runs of each block alone are not recorded.

The band capacitors' bottom plates have no DC path except the off switch's leakage, and the first Newton steps drove the HBTs' thermal nodes to NaN. The bench now sets rshunt=1e10, gmin=1e-10 and abstol=1e-11, which add less than 1 nA on any node (3.3 V across 10 Gohm), and gives nodesets for vbn, vctrl, itail, vgate and the V-to-I internal nodes.
