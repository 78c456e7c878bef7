# Drawn delay-line stage and what extraction costs

One stage of the delay line (cells/dline_stage.spice: the pair, its tail, the loads and both band banks) is drawn by `layout/dline.py` from the kit's PCells, 60.20 um by 40.60 um with the two halves mirrored. `signoff run signoff/dline_stage.toml` checks it with the kit's DRC deck, matches it against the schematic and extracts it, capacitance only. The stage bench of the same configuration (`benches/stage.py`) then runs the band bench's ring twice at the corner, once with the schematic stage and once with the extracted one in all four positions, with the multiplexer and every other cell schematic. It measures the ring in the fastest band (code 0) at vctrl 0.80 V and the slowest (code 15) at 0.35 V, and the delay of stage 2 from n1 to tap2.

## Extraction factor

`signoff sim -j 2 signoff/dline_stage.toml stage --corner tt,slow,fast`, 2026-12-23 from 03:33 (machine clock), commit d6e487f, after `make layout`. DRC found no violation, LVS matched 31 devices and 12 ports, and pex gave 149.3 fF of wiring. The CI run of commit 4787f90 (2026-12-23 from 04:28, clean clone, empty HOME, SIGNOFF PASS for this configuration) gave the same figures to the printed digit, in 23.2, 26.6 and 28.1 CPU s.

| Figure | tt | slow | fast |
|---|---|---|---|
| band 0 at 0.80 V, stage delay, schematic and extracted, ps | 21.60, 24.14 | 28.50, 31.94 | 17.30, 19.30 |
| band 0 at 0.80 V, ring, schematic and extracted, GHz | 4.998, 4.528 | 3.742, 3.388 | 6.354, 5.750 |
| band 15 at 0.35 V, stage delay, schematic and extracted, ps | 66.54, 67.21 | 90.71, 91.88 | 51.29, 51.74 |
| band 15 at 0.35 V, ring, schematic and extracted, GHz | 1.793, 1.777 | 1.315, 1.300 | 2.328, 2.311 |
| delay_factor, extracted over schematic, worst point | 1.118 | 1.120 | 1.116 |
| ring_factor, extracted over schematic, worst point | 0.906 | 0.905 | 0.905 |
| ring_high_ghz, extracted (row stage_ring_high, at least 3.2) | 4.528 | 3.388 | 5.750 |
| cpu_s | 21.9 | 26.6 | 27.7 |

The factor is the same at every corner within 0.001, and it is almost all in the fastest band, where the stage's own load is smallest. The extracted stage carries 8.81 fF of wiring on each output and 0.64 fF on each input, equal on both sides to the printed digit. Its band and bias buses carry more (14 to 22 fF on each band line, 15.8 fF on itail, 11.3 fF on vgate), but those nets are static.

## Routes between stages and lumped estimates

Two scratch variants of commit 5fdbc7c, run with the same stage bench from 03:38 to 03:40, measured what the drawn stage leaves out. Neither is committed.
- Variant A adds a cap_cmim on each of n1p, n1n, n3p and n3n in cells/dline.spice, as a stand-in for the route between stages 1 and 2 and between stages 3 and 4. With about 6 fF (1.97 um square) the extracted ring's fastest band at slow falls from 3.388 to 3.270 GHz, and with about 11 fF (2.65 um square, at every corner, the run that ended at 03:39) to 3.185 GHz, 4.264 GHz at tt and 5.429 GHz at fast. tap2 and fb leave the delay line and already carry the top cell's 20 fF estimates.
- Variant B keeps A's 6 fF and adds the extracted stage's own wiring to the schematic stage as lumped capacitors (8.81 fF on each output, 0.64 fF on each input). The schematic ring then gives the extracted one within 0.4 % in the fastest band (3.283 against 3.270 GHz at slow, 4.363 against 4.374 at tt, 5.516 against 5.561 at fast), and runs 3 to 4 % slow in the slowest band, where the lumped figure overstates the wiring that the closed switches' plates already hold.

So the wire estimates for the delay line's inner nodes are the stage's own wiring on every stage output and input, plus about 6 fF of route on n1 and n3 (a route of about 60 um at about 0.1 fF/um; the stage's own static buses read 0.19 to 0.37 fF/um beside their neighbours, so the route is the estimate's largest unknown).

## Target for the ring

The drawn ring must keep its fastest band at slow at 3.2 GHz with 5 % to spare for what is not drawn yet, 3.36 GHz extracted. The multiplexer is under a tenth of the half period (7.9 ps of about 100 ps at tt, band bench) and extracts like a stage, which costs about 1 % more. On a schematic with the estimates above the fastest band at slow must therefore be at least 3.41 GHz, or 3.88 GHz on today's schematic without them. Today's ring gives 3.283 GHz with the estimates (variant B) and 3.742 GHz without, about 4 % short either way, so the ring is resized against this target with release 0.3's bands, by the band plan and the capacitance rather than tail current, because power at tt is 3.2 mW from its limit.
