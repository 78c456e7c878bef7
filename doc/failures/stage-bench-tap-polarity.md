# stage bench: stage 2 read as inverting

The first run of the stage bench at tt stopped with no rising tap2 edge after a rising edge of n1. The bench reads stage 2's delay from the differential crossing of its input (n1p less n1n in the delay line) to that of its output, and the deck took the output as v(tap2_p) - v(tap2_n). The ring of benches/ring_loads.inc connects the delay line's tap2_p port to the net tap2_n and its tap2_n port to tap2_p, as the top cell does, so that difference is the stage's output inverted, and every rising input met a falling output about 21.6 ps later.

The deck now reads stage 2's output as v(tap2_n) - v(tap2_p). The delay measurement still refuses an output that crosses the wrong way, because it needs each output edge before the input turns. With the schematic standing in for the extraction, stage 2 then read 21.60 ps on both edges at tt in band 0 at 0.80 V.

## Runs

| Figure | Run |
|---|---|
| no rising tap2 edge, falling edges 21.6 ps after n1 | stage, tt, schematic in both rings, scratch configuration with no layout. The run is not recorded |
| 21.60 ps rising and falling | stage, tt, schematic in both rings, scratch configuration with no layout |
