# ref_rx: thin gates above 1.32 V on the reference's edges

The whole deck's largest thin-gate voltage was 1.379 V at tt, 1.340 V at slow and 1.408 V at fast, on the reference receiver's trigger node. The refpath bench, with ref_in driven through 50 ohm and a 0.3 pF pad with 100 ps edges, gave 1.374, 1.335 and 1.403 V on the same node. The stacked Schmitt trigger also left its internal node p1 floating inside the hysteresis, and that node reached 1.46 V at tt and 1.50 V at fast.

The cause was the input edge coupling through the trigger's input devices into nodes that nothing held while the edge passed. The trigger's output turns over only after the input has crossed its threshold, so on a fast edge its gate-drain capacitance lifts the node above the supply first.

We replaced the trigger with an input inverter and a weak latch fed back from the next stage, so every node has an on device throughout the edge. A MOS capacitor on the inverter's output slows the start of its rise, and the next two stages have slow rising edges, because the overshoot of each node comes from the rising edge that drives it. The receiver is about 15 ps slower (216 ps at tt), and its hysteresis is 280 mV at tt instead of 290 mV.

The fix holds for the 100 ps edges that the benches use. A near-step edge (1 ps into the 50 ohm source and the pad) still lifts the inverter's output to 1.325 V at fast, in the same scratch deck. A kit resistor of about 1.6 kohm (rppd, 1 by 6 um) in series with the input gates would take it under 1.32 V for about 11 ps more delay. We have not added it.

## Runs

| Figure | Run |
|---|---|
| 1.379, 1.340, 1.408 V in the whole deck | loop, CI run of commit adf6259, tt, slow and fast, schematic |
| 1.374, 1.335, 1.403 V on the trigger node | refpath, tt, slow and fast, schematic of the earlier cell |
| p1 at 1.46 and 1.50 V | a scratch copy of the refpath circuit over 30 ns, tt and fast, schematic of the earlier cell; the deck is not kept |
| after the change, largest thin gate 1.243, 1.184, 1.300 V (every thin gate of the cell and of its loads on ref_cmos) | refpath (`thin_gate_max_v`), tt, slow and fast, schematic |
| 216 ps delay, 280 mV hysteresis | refpath (`rx_delay_ps`), tt, schematic; hysteresis from a scratch deck of the cell alone with a 50 fF load and a 100 ns ramp, which is not kept |
