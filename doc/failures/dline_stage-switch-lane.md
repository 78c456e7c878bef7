# dline_stage: gate lane too narrow for its via pads

The four switch gates of each band bank run down a lane beside the plate column to their band buses. The first lane put the Metal2 lines 0.5 um apart, but every via between a line and its gate strap or its bus has a 0.44 um pad, which Metal2's area rule (0.144 um²) needs. A pad beside the next 0.26 um line left 0.15 um, and DRC found 12 M2.b markers, six at the buses and six at the gates. The top switch also gave 4 M1.b markers, because its lane pad and its contact pad came 0.1 um apart and the 0.26 um strap between them left a notch above and below.

## Fix

The lines are 0.65 um apart, and each gate strap is drawn 0.44 um tall from its lane pad to its contact, so pad, strap and contact are one Metal1 shape. The switches moved 0.3 um outwards to make room, and the cell grew by 0.6 um to 60.2 um.

## Runs

| Result | Run |
|---|---|
| M2.b 12, M1.b 4 | `signoff run signoff/dline_stage.toml --only drawn`, 2026-12-23 about 03:15 (machine clock), first drawing, never committed |
| drc: no violation | the same command at 03:17 |
