# counter: no defined start state

The first counter bench set the Johnson state with .ic on every latch output, and ngspice then failed the transient operating point (gmin and source stepping both gave up at the clock buffer). Without .ic the operating point converged only on some runs, because the switched-off tap pairs leave floating emitters, and it left every latch balanced at its metastable point, so the count was undefined. These runs were in the counter bench on the schematic, and their corner is not recorded.

A search over every one- and two-gate correction built from the first five and the last three taps found none that brings all illegal states back for 6, 7 and 8 flops, so the counter still has no self-correction. The search itself is not in the repository.

The benches now ramp vdd and vdd33 from zero with uic, pull each slave's p output (xcnt.q1_p to xcnt.q8_p) low with a 0.6 mA current pulse while the clock is held low, and start the clock at 1 ns. The bench also buffers its vbn diode, because one unit of current took tens of ns to charge the tail gates, and the first results were taken with the tails still starved. We estimated about 4 pF of tail gates in the counter alone, while the bench's own comment gives about 10 pF, so that figure is not confirmed.

The bench pulls are gone in release 0.2. The counter now has a clear input (load from the logic), which holds every slave through a transistor on its tail while load is high, with q1 at one and the others at zero. That state is defined without any help from the bench, and the counter bench starts from it at every corner.
