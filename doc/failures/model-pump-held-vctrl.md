# model bench: pump fitted with vctrl held and fast detector edges

The model's pump was fitted from a deck that held vctrl with an ideal source and drove the two detector cells with 15 ps edges (20 to 80 %). The whole deck's pump moves vctrl by about two thirds of what the model's does (Design review of the architecture, G10), its ring edges at fb take about 75 ps, and its balance moves with vctrl and icp code (G2).

## What the pump deck shows

We ran copies of the fit's pump deck at tt (icp 3, trim 64, vctrl near 0.55 V, schematic) with one change at a time. The effective current is the slope of the charge per event against the error, read over the events at -20, +20, -5 and +5 ps.

| Deck | Effective current | Balance |
|---|---|---|
| vctrl held, 15 ps edges, charge from the held source (the old fit) | 137.7 uA | -20.9 ps |
| vctrl held, fb 81 ps and ref 39 ps edges | 135.9 uA | -24.0 ps |
| vctrl free on the filter and the V-to-I converter, 15 ps edges | 112.7 uA | -34.3 ps |
| vctrl free, fb 81 ps and ref 39 ps edges | 123.0 uA | -34.8 ps |

On the held node the edges change the gain by 1.3 %. On the free node vctrl dips by 4 to 8 mV inside every event, as the whole deck's does (6.5 mV at tt), and the charge that an event leaves on the filter falls by 9 to 18 %. The held deck also missed a tail of 100 to 340 nA that flows for 2 ns after its window closed and that depends on the error. The free deck therefore reads the charge as vctrl's step over a whole reference period times the filter's capacitance, so that the model gives the same step per event.

The fit on the free deck with the deck's edges reads 0.93 (tt), 0.87 (slow) and 0.91 (fast) of the old fit's effective current at icp 3. That accounts for a fifth to a third of the loss that G10 reads from the whole deck, not all of it. Where the rest comes from was not found. The select pair still comes from a 50 ohm source with fast edges, but both its edges follow the ring, as in the whole deck. vbn carries only this deck's own load, and the whole deck's waveforms could not be read again here. The slope from the events at +-5 ps is 0.86 (tt), 0.98 (slow) and 1.12 (fast) of the slope from +-20 ps. One pair of events 10 ps apart carries about 10 % of noise, so we fit the current from all four.

## Balance against vctrl and icp

The balance is not one charge. It moves strongly with vctrl at every corner, and at icp codes 1 and 7 it misses the fixed-charge law (balance = -q / Icp) by up to 17 ps:

| Corner | icp 3 at three vctrl points | icp 1, measured / model / fixed charge | icp 7, measured / model / fixed charge |
|---|---|---|---|
| tt | -17.8 ps at 0.405 V, -34.1 at 0.563, -59.9 at 0.726 | -41.1 / -42.7 / -54.2 ps | -24.7 / -27.0 / -18.9 ps |
| slow | -28.2 ps at 0.448 V, -59.8 at 0.601, -131.0 at 0.763 | -76.6 / -80.3 / -94.0 ps | -37.0 / -42.5 / -33.2 ps |
| fast | -18.9 ps at 0.410 V, -31.5 at 0.567, -55.4 at 0.729 | -37.5 / -38.0 / -49.6 ps | -25.2 / -25.8 / -17.2 ps |

A charge plus a fixed time fits both codes within 0.4 to 5.5 ps. The ring's cell lags the reference's by 18 to 22 ps, which fits its slower input edge, and the rest is a charge that grows with vctrl: about 16 fC/V at tt, as G2 found, and up to 48 fC/V at slow above 0.6 V. The model now takes the balance as -q(vctrl) / Icp - t, with q at three vctrl points and t from codes 1 and 7.

Scratch runs of the same deck at the outer vctrl points show where this holds (balance measured / model / fixed charge alone):

| Corner | icp 1 near 0.40 V | icp 1 near 0.71 to 0.74 V | icp 7 near 0.40 V | icp 7 near 0.72 to 0.75 V |
|---|---|---|---|---|
| tt | -14.4 / -17.5 / -29.0 ps | -76.3 / -82.7 / -94.2 ps | -16.6 / -18.0 / -10.0 ps | -40.1 / -40.9 / -32.8 ps |
| slow | -27.4 / -32.4 / -46.1 ps | -146.9 / -185.2 / -198.9 ps | -21.9 / -25.3 / -16.0 ps | -75.0 / -80.3 / -71.0 ps |
| fast | -16.9 / -18.9 / -30.6 ps | -74.2 / -74.4 / -86.1 ps | -18.2 / -19.0 / -10.4 ps | -38.7 / -38.5 / -29.9 ps |

The model is within 6 ps everywhere except at slow above 0.7 V with icp 1, where the charge no longer follows 1/Icp (38 ps off). The slow corner locks near 0.455 V. The effective current itself falls by 8 to 11 % at 0.40 V against 0.55 V, which the model's one current a code leaves out.

vctrl drifts by the charge at zero error during a run (up to 10 mV an event at slow and 0.70 V), so each figure is placed at the mean vctrl of its events, and each event's charge is taken back to that vctrl before the fit. The points therefore sit at 0.40 to 0.45, 0.56 to 0.60 and 0.73 to 0.76 V.

## Fix

The pump deck drives fb behind 460 ohm and ref behind 200 ohm into the rest of their fan-out (75 and 40 ps, 20 to 80 %), leaves vctrl free on the filter and the V-to-I converter (set through 10 Mohm), and reads each event from vctrl's step. It fits the effective current at 0.55 V, q at three vctrl points, t from icp codes 1 and 7, and the trim step at the trim run's own vctrl.

The weaker pump and the balance's slope, which takes back part of the loop's gain at high vctrl, left the model's bandwidth at 6.8 to 8.5 MHz at tt, 5.3 to 8.2 MHz at slow and 7.2 to 9.6 MHz at fast with the logic's old icp choice. The icp weights follow the new tt currents, codes 5 to 7 weigh 0.9 of theirs because only the slow corner's smallest spans choose them, and the gain target is 2550. The model bench then gives:

| Corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 9.13 MHz (icp 3) | 11.32 MHz (icp 3) | 11.22 MHz (icp 4) |
| slow | 9.75 MHz (icp 4) | 11.82 MHz (icp 6) | 9.26 MHz (icp 6) |
| fast | 13.51 MHz (icp 2) | 10.27 MHz (icp 2) | 10.95 MHz (icp 2) |

## Runs

| Figure | Run |
|---|---|
| the four decks at tt | copies of the fit's pump deck, one run each (model_pump_3_64), 2026-12-21 from 17:11, schematic, scratch decks that are not kept |
| bandwidth with the old icp choice | model bench, tt 17:21 to 17:24, slow and fast 17:25 to 17:33, schematic |
| balances, checks, currents and the bandwidth table | model bench, tt, slow and fast, 2026-12-21 from 17:37, schematic |
| icp codes 1 and 7 at the outer vctrl points | the bench's pump deck run alone (model_pump_1_64 and model_pump_7_64 at 0.40 and 0.70 V set), 2026-12-21 from 17:50, schematic, fitted against the bench's parameter files, scratch runs that are not kept |
