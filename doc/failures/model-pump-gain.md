# model bench: detector gain 0.71 against the detector bench's 1.02

The model bench's pump deck reads a detector gain of 0.706 at icp 3 (tt, schematic), where the detector bench reads 1.02. The two figures are not the same ratio, and the pump deck's two events are not alike. We found both with single pump runs at icp 3, trim 64 and vctrl 0.575 V (tt, schematic), in which only the errors of the two events were changed.

| Event at 4 ns | Event at 9 ns | Charge at 4 ns | Charge at 9 ns |
|---|---|---|---|
| -20 ps | +20 ps (the fit's run) | 1.879 fC | 5.935 fC |
| -20 ps | -20 ps | 1.879 fC | 0.556 fC |
| -60 ps | -20 ps | -2.979 fC | 0.651 fC |
| -200 ps | +200 ps | -20.474 fC | 29.021 fC |

The first part is the divisor. The pump deck divides its effective current (101.4 uA from the events at -20 and +20 ps) by the static current of the filter deck's pump copy (143.7 uA). The detector bench divides its slope near zero by the current that it reads from events at -200 and +200 ps (122.9 uA). The pump deck reads 123.7 uA from such events, so the two decks agree on the pulse current, and the static current is 16 % above it.

The second part is the first event. With the same -20 ps error, the event at 4 ns delivers 1.3 fC more than the one at 9 ns. The first event comes 1.5 ns after skip releases the detector and 2 ns after the inputs reach their levels, so something in the detector cells or the pump has not settled yet. We did not find which node. That extra charge is worth about 13 ps at this current. Without the extra charge, the events at -20 ps (9 ns) and +20 ps would give about 133 uA, 1.07 times the pulse current, which is close to the detector bench's gain, and the balance point would move from -38.5 ps to about -24 ps. At the fast corner, with the reference started at 2.5 V, the first event gave 1.24 fC more than the second (1.919 against 0.679 fC at -20 ps), so the fits at tt and fast carry about the same error. We did not run this check at slow.

We have not changed the fit, because the closed transistor deck agreed with the present fit's charge per event within 0.4 fC at tt (Loop: pump enabled before its replica loop had woken, Test of the fix). A fit from settled events only would need a third event before the two that are measured, and it must be checked against the closed deck again before it is used.
