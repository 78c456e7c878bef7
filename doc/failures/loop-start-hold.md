# loop: vctrl drifts while the pump is off, so the start in lock holds it

For the ten cycles started in lock, the bench reads the ring's window edge and period after vctrl has moved to the lock value, and predicts where the ring's N-th edge falls two reference cycles later. The captured run of commit 97c5748 (loop bench at tt, schematic, 2026-12-22 from 20:00, with the select flop's master, tapb, the pump's dump and d_tail and the DAC node saved) showed that vctrl does not stay where the bench charge put it while the pump is off. The DAC let go at 17.5 ns and the charge ended at 19.6 ns at 0.5488 V, 10 mV over the lock value, and vctrl then fell to 0.5246 V by 35.8 ns. The dump node followed the same path (0.60 V at 19.6 ns, 0.54 V from 28 ns), and d_tail with it. The dump buffer's input pair hangs its gate capacitance on the pump's output, so the buffer's own settling after the bench's dump charge is coupled onto the filter node while the isolation switch is closed. A 14 mV drift is about 1.4 ps of ring period, some 20 ps on the ring's edge after two reference cycles, so neither the placement nor a period read before injection would hold.

The run started in lock therefore holds vctrl at the lock value through a bench source of 100 ohm from the end of the free-running segment until pump_en, and the fine correction before pump_en moves the held value. The hold's mean current over the period read before injection is printed (hold_current_na). It is the dump buffer's settling with the pump off, so it is not taken into the aimed balance. The captured run of make loop-full keeps its bench charges.
