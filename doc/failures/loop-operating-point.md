# loop: no DC solution for the whole deck

ngspice could not find the operating point of the whole transistor deck (loop bench, tt, schematic), even with vbn forced by an ideal source, cmos2cml taken out, nodesets on the bias and the ring, `rshunt`, a lower `gmin`, KLU or gear integration. Each attempt gave up after about four minutes in gmin and source stepping, at a different HBT each time, and most blocks alone needed source stepping too. None of those variants of the deck is in the repository, so the runs and the four minutes are not recorded.

The loop bench therefore starts every run cold. Both supplies ramp from zero (vdd first, then vdd33) and the transient starts with `uic`, with only the ring kick and the filter capacitor set by `.ic`. That made the wake time of the bias and of the delay line's replica part of every run, which the next note covers.
