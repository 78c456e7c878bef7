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

Every pulse that came out gave exactly one output pulse, at least 0.56 ns wide and low again at least 1.58 ns before the next reference edge. The 100 ps pulse is still 1.2 ps late at -40 C and is lost at slow, where the standalone cml2cmos needs 202 ps for its edge. The translator's mirror stage is too slow for it, and a faster second stage in the translator is the open item. The gated ring pulse in lock is about 150 ps, which every corner passes within 1 ps.
