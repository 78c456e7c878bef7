# dline: swing replica slow to wake

After a cold power-up the replica amplifier's output vgate sat at vdd33 with the loads off, and the ring ran about 35 % slow for more than 30 ns at tt.

The amplifier had one unit of tail current and 0.6 pF of compensation on top of the 0.45 pF of load gates, so vgate slewed at about 0.06 V/ns and the loop's unity gain was only 18 MHz. The l=1u tail mirror also followed itail with a 1.2 ns time constant, because one diode drove the gates of seventeen units.

We removed the compensation capacitor and gave the pair four units with an l=1u input pair, which puts the unity gain near 200 MHz with 62 to 72 degrees of margin and keeps 29 dB of loop gain, and we shortened the mirror to l=0.7u at the same W/L. In the dline_wake deck, vgate now settles about 2 ns after the V-to-I output current, which itself needs 3.7 to 5 ns.

## Runs

| Figure | Run |
|---|---|
| 35 % slow for more than 30 ns | not recorded. The same figure appears in "loop: slow wake after a cold start", from the first transistor run of the loop bench at tt, whose log was not kept |
| 0.06 V/ns, 18 MHz, 1.2 ns | not recorded. No bench in the repository measures them |
| 200 MHz, 62 to 72 degrees, 29 dB | not recorded. No bench in the repository runs the loop's AC analysis |
| vgate 2 ns after itail, itail 3.7 to 5 ns | dline_wake (`vgate_settle_ns`, `itail_settle_ns`), schematic with a bias stand-in and band 4. The corners behind the range are not recorded. The deck has no bench entry in the configuration, so it runs only from a scratch configuration |
