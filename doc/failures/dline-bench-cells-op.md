# dline bench: no operating point with the cells behind the fan-out buffers

With the fan-out buffers in the band bench we first hung the whole cells behind them on the buffers: the counter, the select flop, both detector input cells, the sampling flop and the driver into serializer_load. ngspice found no operating point for that deck at tt (dynamic gmin, true gmin and source stepping all failed, with the HBT thermal nodes at NaN), and its transient operating point ran for minutes before it stopped on a time step too small in the reference converter. More iterations, more gmin and source steps, a larger gmin, KLU and nodesets for the counter's latches did not help. The deck converged with any two of the counter's clock stage, the detector cells and the sampling flop, and failed with all three, so the fault is in the solver's path and not in a circuit without a solution. A cold power-up with uic avoids the operating point, but the ring and its bias took over 5 ns to settle (42 s of CPU time for 6 ns), which would put the 32 band runs far over the bench's budget.

The band bench and the model bench's ring deck therefore carry the devices that load the buffers' outputs, in the cells' own wiring: the counter's clock buffer with its four follower pairs, the select flop's two tap2 follower pairs, both detector input cells, and the driver into serializer_load. The sampling flop is left out. Its input pairs sit behind the detector buffers, which also carry the detector cells, so the ring nodes see no difference, and both detector buffers stay equally loaded. At slow even that deck failed until it got nodesets for every node from the tt solution, HBT thermal nodes included (benches/ring_nodesets.inc). With them tt and fast converge by Newton alone, and slow still needs gmin stepping, about 5 s an operating point. The loads behind the buffers move the ring's period by about 0.1 % (slow, band 4, 0.575 V: 395.5 ps with the buffers bare, 395.2 ps with the driver, 395.1 ps with the counter's clock stage).

## Runs

| Figure | Run |
|---|---|
| no operating point with every cell, and with the counter, detector cells and sampling flop together | scratch decks from the dline bench's deck, tt, schematic |
| 42 s of CPU time for 6 ns from a cold power-up, period still moving at 5 ns | scratch deck, tt, band 0 at 0.80 V, schematic |
| 395.5, 395.2 and 395.1 ps | scratch decks from the dline bench's deck, slow, band 4 at 0.575 V, schematic |
