# counter: first terminal count two edges late after load

The first counter bench with the new clear released load while the 3.2 GHz clock was already running, and it counted 13 rising clock edges from load falling to the first tc at N = 12, where the reload state gives 11 (counter bench, tt, schematic). The clear node is an rppd load with current sinks, and it takes about 0.58 ns after load falls to drop below the clock followers (`clear_release_ps`, counter bench, tt, schematic). The slaves therefore stayed held through the next two clock edges.

In capture the ring follows the reference, so fb is low for the whole high half of the reference cycle in which load falls, and the clear has let go about 1.5 ns before the next rising fb edge. The bench now does the same: the clock is held low until 4 ns and load falls at 2.5 ns. It reads 11, 13 and 15 edges for N = 12, 14 and 16. So load must fall at least 1 ns before the first rising clock edge that is to be counted, which capture meets with about 1 ns to spare.
