# stage bench: equal stages gave a delay factor of 1.0002

With the schematic standing in for the extracted stage, both rings are the same circuit and every factor must read 1. At tt the delay factor read 1.0002 (21.599 against 21.603 ps in band 0 at 0.80 V). The schematic ring's first run of band 0 came out 20 % faster than its 250 ps estimate and was run again at the period it gave, while the second ring started from that period as Python rounded it to four digits. The two rings were therefore run with time steps that differed by 0.02 %, which moved the stage delay by 4 fs.

The second ring now starts from the estimate of the first ring's settled run, read from the deck's log and passed on with all its digits, so that equal stages give equal decks. The factors then read 1.0000 at tt, slow and fast.

## Runs

| Figure | Run |
|---|---|
| delay factor 1.0002 | stage, tt, schematic in both rings, scratch configuration with no layout. The run is not recorded |
| 1.0000 at every corner | stage, tt, slow and fast, schematic in both rings, scratch configuration with no layout |
