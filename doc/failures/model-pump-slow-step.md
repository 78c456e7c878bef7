# model bench: pump run stopped at the slow corner

At the slow corner the model bench stopped with "pump run at icp 3, trim 64: no whole up pulse near 9.00 ns" (schematic). The waveforms show that the detector worked and the simulator did not. Every pump run had stopped at 9.1225 ns with a time step too small (1.25e-23 s) in `xinf.xqap`, the data transistor on fb_p of the ring's detector cell. At that moment sel was falling, the gated pulse was already through the gate (0.47 V across `xinf.y_p` and `xinf.y_n`), and the ring cell's translator node `o1` was rising. The table ended there, so the up pulse of the second event had no falling edge in it.

The stop went unnoticed because ngspice writes "Timestep too small" and "tran simulation(s) aborted", and the fit's check of the log looked only for a lower-case "timestep too small". The deck then wrote the partial table, and the first check that tripped was the overlap measurement.

## Fix

The log check now ignores case and also catches the aborted line. The fit requires every pump table to reach the end of its run (11.5 ns) and names the table and the time where it stopped. Where a trapezoidal run stops, every code pair is run again with gear integration, which runs through at slow:

| Figure (model bench, slow, schematic) | Value |
|---|---|
| icp 3, static and effective | 133.9 uA, 100.1 uA (gain 0.747) |
| icp 7, scaled and measured | 176.1 uA, 178.6 uA |
| offset at trim 64, icp 3 | -41.7 ps |
| trim step | +2.74 ps |
| reset overlap | 674 ps |

Gear is only the second choice, because at tt it reads the pump differently from the trapezoidal rule, on the same deck:

| Figure (model bench pump deck, tt, schematic) | trap | gear |
|---|---|---|
| detector gain at icp 3 | 0.706 | 0.754 |
| offset at trim 64 | -38.5 ps | -37.2 ps |
| trim step | +2.63 ps | +2.50 ps |

The charge of a 20 ps event is only about 2 fC, and the two methods differ by up to 0.3 fC an event, so the slow corner's fit may read the gain up to about 7 % high against a trapezoidal fit. We did not find which of the two is closer to a converged answer.
