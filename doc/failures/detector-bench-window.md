# detector bench: charge window that ended before the event

The detector bench integrated each event's charge from 1 ns before the reference edge to 1.5 ns after it. At the slow corner up and dn fall about 1.33 ns after the edge, and the charge left on the pump's side of the isolation switch reaches vctrl over the next ns. With the second repair of the pump ("cp: the balance repairs that were not kept") at icp code 7 (slow), the charge still arriving after 1.5 ns was -1.4 fC at 0.40 V, +1.9 fC at 0.55 V and +4.8 fC at 0.70 V, so the window turned a part of the event into an apparent dependence on vctrl.

The windows now end 2.4 ns after the edge, 0.1 ns before the trim and vctrl steps. The same change makes the released pump look worse, not better: its span at icp code 3 (tt) reads 4.5 fC instead of 2.7 fC, and 13.1 fC instead of 6.3 fC at code 7 (slow).

## Runs

| Figure | Run |
|---|---|
| charge after 1.5 ns | waveform of the detector bench deck with the second repair of the pump, run directly in ngspice from signoff's generated deck, slow, icp code 7, 2026-12-22 about 15:45, schematic |
| released pump with the 2.4 ns window: 1.23, 2.86 and 5.74 fC at tt code 3, 2.47, 5.00 and 15.61 fC at slow code 7 | the same deck with the released cell and the new window, 2026-12-22 15:50 and 15:56, schematic |
