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

## Again with settling events

When the pump runs got two settling events at zero error (Model bench: detector gain 0.71 against the detector bench's 1.02), every set-up stopped at the slow corner at 4.1025 ns, with a time step too small in the reference cell (`xinr.xfollow.xqp` or `xinr.xqap`, schematic). That is the middle of the first select window's falling edge, as at 9.1225 ns before. Settling events at -10 or -20 ps, or pairs at -20 and +20 ps, only moved the stop to a later select window (9.0825 or 14.0825 ns) under gear.

A smaller step or a tighter tolerance runs through. These runs had the two settling events and the measured pair (icp 3, trim 64, slow, schematic):

| Set-up | Run | Charge at -20 / +20 ps |
|---|---|---|
| trap, reltol 1e-3 (default) | stopped at 4.1025 ns | |
| gear, reltol 1e-3 | stopped at 4.1025 ns | |
| gear, step at most 5 ps | whole | 1.191 / 6.185 fC |
| gear, trtol 1 | whole | 1.193 / 6.242 fC |
| gear, reltol 1e-4 | whole | 1.204 / 6.200 fC |
| trap, reltol 1e-4 | whole | 1.217 / 6.221 fC |

The fit now tries trap and then gear with reltol 1e-4 after the four earlier set-ups, and at slow it takes trap with reltol 1e-4 for every code pair. The four set-ups that stop take about 65 s before it, and the three runs that go through take 124 s (wall time of each ngspice job, one thread).
