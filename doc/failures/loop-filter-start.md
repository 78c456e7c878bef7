# loop: the filter's start voltage lost in power-up

The first open-loop run of the two-run loop bench (release 0.1 cells behind the new port list, tt, schematic) set vctrl to 0.580 V by `.ic`, and the first saved point at 1.5 ps already read 0.041 V. The kit's cap_cmim is a subcircuit with a 55 mohm resistor in series with the capacitor, so `.ic` on vctrl alone left the capacitor's inner node (xdut.xflt.xc.1) at zero, and with `uic` vctrl followed it at once. Release 0.1 had set both nodes, and the rewritten bench had dropped the second one.

With both nodes set, vctrl still moved through the 10 ns supply ramp. From 0.580 V it fell to 0.43 V at 2 ns and settled at 0.613 V by 13 ns. A second run of the same deck started at 0.492 V and settled at 0.591 V, so about three quarters of the start voltage was lost and the end point depended on it. Both runs were open-loop runs at tt on the schematic with release 0.1 cells. While vdd is low, the PMOS switches of the preset DAC and the isolation switch have their gates and wells near vdd, so they conduct and their junctions to the well forward-bias from vctrl. A real power-up never starts with a charged filter, so the cell is not at fault, but `.ic` cannot set vctrl for a run that starts cold.

The loop benches now hold vctrl with the preset DAC through power-up. The open-loop run keeps the DAC connected and measures the ring at two codes, so both points have a steady vctrl. The ten-cycle run holds the code nearest the lock value until the pump starts, and then a bench charge of the fitted filter capacitance times the remaining difference (under half a DAC step) moves vctrl the rest of the way before the first detector event.

With the release 0.2 pump a floating filter did not hold either. In a ten-cycle run at tt (schematic, release 0.2 cells, the DAC let go 1 ns before the capture edge and the pump enabled 2.5 ns after it) vctrl had risen 68.7 mV above the lock value before the pump started, and the ring's own edge came 53 ps early at the first detector event. An open-loop run of the same cells at tt had shown vctrl moving back by a few mV a ns after each change while the pump was disabled. The pump's replica and dump amplifiers settle over tens of ns after power-up and load the filter node, so vctrl is only steady while something drives it. That is why the DAC now holds it until the pump does.
