# pfd_in: delay that depends on the pulse width

The two detector cells must give the same edge, although the ring cell sees a gated pulse of about 150 ps and the reference cell the whole 2.5 ns high time. With the release 0.1 cell and the bias cell in the translator bench (tt, schematic), a 100 ps pulse came out 2.6 ps later than a 2.5 ns pulse (210.3 against 207.7 ps). About 1 ps of it came from the translator, whose output x rose more slowly when the falling input edge reached its second stage before x had settled. The rest came from the stretcher. Its hold node was recharged through a weak PMOS and stood at 0.90 V instead of 1.14 V when the next pulse came 2.5 ns after a long one, so the edge that it passed on moved.

We changed three things:

- The gate inside pfd_in runs at 800 uA into 500 ohm (400 mV) instead of using cml_and (300 mV at 300 uA into 1 kohm). At 600 uA the 100 ps pulse was still 2 ps late at tt. With 800 uA it is 0.2 ps late, and every edge is 16 ps earlier. The cell's d input now puts 9.5 fF on fb instead of 8.2 fF (tt).
- out now rises through a nand from the inverted x, and hold only keeps it high after x has fallen.
- hold recharges through a 20 kohm rppd, so it is full again well within the 2.5 ns between a long pulse and the next edge.

A try that crossed the translator inputs, so that x fell at the pulse and the mirror stage pulled its output down directly, was worse. The delay grew to 199 ps at tt and the 100 ps pulse gave no output.

Delays from the CML input crossing to out rising through 0.6 V, translator bench, schematic:

| Corner | 100 ps (ps) | 150 ps (ps) | 300 ps (ps) | 2.5 ns (ps) | Spread, all (ps) | Spread, 150 ps to 2.5 ns (ps) |
|---|---|---|---|---|---|---|
| tt | 201.81 | 201.61 | 201.60 | 201.32 | 0.49 | 0.29 |
| slow | no output | 273.24 | 273.26 | 272.57 | fails | 0.69 |
| fast | 159.01 | 159.03 | 159.02 | 158.89 | 0.14 | 0.14 |
| tt at -40 C | 208.05 | 206.90 | 206.89 | 206.61 | 1.44 | 0.29 |

Every pulse that came out gave exactly one output pulse, at least 0.56 ns wide and low again at least 1.58 ns before the next reference edge. The 100 ps pulse is still 1.2 ps late at -40 C and is lost at slow, where the standalone cml2cmos needs 202 ps for its edge. The gated ring pulse in lock turned out to be about 100 ps, because sel falls about 100 ps after the ring's edge, so this loss had to be fixed.

## Second pass: the translator's stages at slow

After the first pass a 100 ps pulse still gave no output at slow (translator bench, schematic), and the standalone cml2cmos needed 202 ps for its edge there. Probing the translator at slow showed that the divider put lp and ln at only 0.62 V common mode, because the hv followers sit about 1.4 V below their gates at 125 C. The first stage's tail was then at 0.12 V, deep in triode, and the stage switched only about half of its current (ap minus an reached 0.25 V of 0.6 V). With that input the mirror stage never turned XM6 fully off, so o1 crept up and took 105 ps from 0.57 V to x. A 70 ps pulse lifted o1 to 0.68 V and the inverter behind it never flipped.

Wider first-stage devices, a third resistor-loaded stage and twice the current in the mirror stage alone each moved the edge by less than 5 ps and none of them passed the 70 ps pulse. What helped was the following set of changes, all inside cml2cmos:

- The lower divider legs are 10 kohm instead of 7 kohm (ratio 0.5), which lifts the first tail to about 0.21 V at slow.
- The first stage runs at 800 uA into 750 ohm instead of 400 uA into 1.5 kohm. The swing stays at 0.6 V and the bandwidth about doubles.
- The mirror stage runs at 600 uA with 4 um input devices, and XM4 is 1.5 times XM3, so o1 starts to rise before the first stage has fully switched.
- The first inverter is a skewed pair (3 um NMOS, 0.5 um PMOS) that trips near 0.45 V. o1 rests at about 0.15 V at slow, which leaves 0.3 V of margin below the trip point.

Delays from the CML input crossing to out rising through 0.6 V, with the new translator (translator bench, schematic):

| Corner | 70 ps (ps) | 100 ps (ps) | 150 ps (ps) | 300 ps (ps) | 2.5 ns (ps) | Spread, 70 ps to 2.5 ns (ps) | cml2cmos alone (ps) |
|---|---|---|---|---|---|---|---|
| tt | 163.17 | 162.93 | 162.92 | 162.92 | 162.58 | 0.59 | 105.2 |
| slow | 221.23 | 214.84 | 214.91 | 214.89 | 213.96 | 7.27 | 134.4 |
| fast | 126.78 | 126.81 | 126.81 | 126.81 | 126.65 | 0.16 | 84.3 |
| tt at -40 C | 165.42 | 164.64 | 164.64 | 164.64 | 164.29 | 1.13 | 106.2 |

| Corner | Largest thin gate (V) | Shortest output pulse (ps) | Return margin (ns) |
|---|---|---|---|
| tt | 1.212 | 731 | 1.65 |
| slow | 1.151 | 865 | 1.44 |
| fast | 1.271 | 618 | 1.79 |
| tt at -40 C | 1.212 | 753 | 1.61 |

Every pulse from 100 ps to 2.5 ns now comes out within 0.9 ps at every corner and at -40 C, so the gated ring pulse in lock (about 100 ps) is passed with the same edge as the reference cell's. The 70 ps pulse does come out at slow, but 7.3 ps late, and at -40 C it is 0.8 ps late, so the spread over 70 ps to 2.5 ns stays above 1 ps at those two. At slow every pfd_in cell in the bench counts three rising edges over two pulses, while the standalone cml2cmos counts two (edges_w70, edges_w100, edges_w2500 and edges_c2c are now printed per cell). The extra edge is most likely the wake-up pulse. In a shorter probe at slow, out stayed high for 3.1 ns after standby was released, and in the bench that is past 6 ns, where the count window opens, so a level that is already high is counted as an edge. This has not been confirmed, and a wake-up pulse that long would also reach the PFD after standby, so it stays open.

The cost is current from vdd. Each translator now draws 1.4 mA from vdd instead of 0.7 mA, about 0.84 mW more at tt, and the top cell holds six of them (two in pfd_in, one in sample_ff, two in select_ff and the terminal count), about 5 mW in all. The load on the CML inputs and the current from vdd33 are unchanged.
