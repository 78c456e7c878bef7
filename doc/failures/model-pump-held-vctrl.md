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

On the held node the edges change the gain by 1.3 %. On the free node vctrl dips by 4 to 8 mV inside every event, as the whole deck's does (6.5 mV at tt), and the charge that an event leaves on the filter falls by 9 to 18 %. The held deck also missed a tail of 100 to 340 nA that flows for 2 ns after its window closed and that depends on the error. The free deck therefore reads the charge as vctrl's step over a whole reference period times the filter's capacitance, so the model gives the same step per event.

That accounts for about a tenth of the loss, not a third. The detector cells, PFD, pump and filter, driven as the deck drives them, still give about 0.94 of the old fit's gain at tt. Where the rest of G10's factor comes from was not found: the select pair of the pump deck is still an ideal 50 ohm source, vbn carries only this deck's own load, and we could not read the whole deck's waveforms again.

## Balance against vctrl and icp

The balance is not one charge. At every corner it moves strongly with vctrl (tt: -17.9 ps at 0.40 V, -33.6 ps at 0.56 V, -58.9 ps at 0.73 V), and at icp codes 1 and 7 it misses the fixed-charge law by 13 and 6 ps at tt and by 17 and 4 ps at slow. A charge plus a fixed time fits both codes within 2 to 6 ps: the ring's cell lags the reference's by about 18 to 22 ps, which fits its slower input edge, and the rest is a charge that grows with vctrl. The model now takes the balance as -q(vctrl) / Icp - t, with q at three vctrl points.

vctrl drifts by the charge at zero error during a run (up to 10 mV an event at slow and 0.70 V), so each figure is placed at the mean vctrl of its events, and each event's charge is taken back to that vctrl before the fit.

## Fix

The pump deck drives fb behind 460 ohm and ref behind 200 ohm into the rest of their fan-out (75 and 40 ps, 20 to 80 %), leaves vctrl free on the filter and the V-to-I converter (set through 10 Mohm), and reads each event from vctrl's step. It fits the effective current at 0.55 V, q at 0.40, 0.55 and 0.70 V, t from icp codes 1 and 7, and the trim step.

## Runs

| Figure | Run |
|---|---|
| the four decks at tt | copies of the fit's pump deck, one run each (model_pump_3_64), 2026-12-21 from 17:11, schematic; scratch decks, not kept |
| tt balances and checks | model bench, tt, 2026-12-21 17:21 to 17:24, schematic |
| slow balances and checks | model bench, slow, 2026-12-21 17:25 to 17:29, schematic, refitted with the drift correction |
