# dline_stage: the tail too close to the HBTs' substrate rings

The first drawing of the stage failed DRC twice where the tail meets the pair: TGO.b (2 markers, the tail's ThickGateOx 0.05 um from Activ outside it) and pSD.j1 (6 markers, pSD 0.37 um from the tail's gates where 0.40 um is needed). We had spaced the tail's N+ Activ 1.21 um from the HBTs' TRANS marker (npnG2.d.N_Activ) and taken that as the HBT's edge. The npn13G2 PCell's p+ substrate ring reaches 0.70 um below TRANS and its pSD 0.90 um, so the ring's Activ sat inside the 0.27 um that TGO.b keeps clear of the tail's thick oxide, and its pSD faced six of the eight gates.

## Fix

The tail moved 0.4 um down (the top of its Activ from y = 22.8 to 22.4 um), and the emitter risers grew by as much. The HBTs, loads and plates did not move.

## Runs

| Result | Run |
|---|---|
| TGO.b 2, pSD.j1 6 (with the lane's M1.b and M2.b) | `signoff run signoff/dline_stage.toml --only drawn`, 2026-12-23 about 03:15 (machine clock), first drawing, never committed |
| drc: no violation, lvs: 31 devices and 12 ports match | the same command at 03:17, with the tail moved and the lane widened |
