# dline bench: transients stopped in the reference's stand-in

At 50 steps a period, three of the band bench's 32 runs at tt stopped with a time step too small, named in the reference converter's level-shift cascode (`xc2c.xqp`) and, once the converter was replaced by a CML stage, in that stage's input transistor. Each time the multiplexer's A side was off, with its data pairs' common emitter held only by junctions, and the reference input was static.

The bench drives the multiplexer's A input from a CML stage like the converter's output stage, and runs the band points at 70 steps a period, where no run stopped at tt. The converter itself is covered by the refpath bench.

## Runs

| Figure | Run |
|---|---|
| three runs stopped (band 5 at 0.80 V, band 7 at 0.35 V, the memory run) | dline, tt, schematic, converter in the deck, 50 steps a period |
| band 1 at 0.35 V stopped in the stand-in | dline, tt, schematic, stand-in in the deck, 50 steps a period |
