# model: detector balance fitted away from the loop's vctrl

The loop bench's captured transistor run settles with the ring's own edge 9.3 ps late at slow and about 36 ps early at fast, where the fit puts the balance of the chosen trim within 2 ps of zero. The model's calibration picks the trim from that fitted balance, so the static phase error at both corners is the difference.

The fit measures the detector and pump with vctrl held at 0.575 V and with icp code 3. The closed deck sits at 0.455 V at slow, 0.634 V at fast and 0.523 V at tt, and runs at icp code 1 at fast. The pump's balance moves with vctrl, as "pump_vctrl_charge" in the pending list already records for the charge at zero error. We reran copies of the fit's pump deck with the loop's vctrl, its icp code, and the detector inputs that the whole deck gives (its ref, fb and sel waveforms replayed through the deck's own 50 ohm and wire), and the balance came to +10.3 ps at slow and -22.5 ps at fast, against the loop's +9.3 and -22 to -30 ps (the fast loop had not settled). At slow the vctrl alone moves the balance by +14.9 ps, and the real inputs by -3.4 ps. At fast icp code 1 instead of 3 gives -4.2 ps, vctrl -12.2 ps and the inputs -5.2 ps. The fb edges from the ring (about 75 ps from 20 to 80 %, against the sources' 15 ps) are the largest part of the inputs' share. At tt the same checks leave about 5 ps unexplained, and the input replay was not run there.

The fix, not yet made: fit the balance at the vctrl where the deck locks and at the icp code that the calibration chooses, or as a function of both, and drive the fit's detector inputs with edges like the deck's. The model's own lock vctrl is not the deck's (the model's ring deck runs 3.9 to 7 % slower than the whole deck, "model_ring_deck" in the pending list), so the fit cannot take the vctrl from the model alone. The identical buffers on both detector inputs of release 0.3 will also change the input share.

## Runs

| Figure | Run |
|---|---|
| own edge +9.3 ps at slow, -25.1 to -29.6 ps at fast in the measured cycles | loop, development runs of 2026-12-21 from 10:02, schematic ("Loop bench runs", Measured window and time step) |
| vctrl 0.455, 0.634 and 0.523 V | mean of v(xdut.vctrl) from 95 to 136 ns in the loop bench's development runs of 2026-12-21 from 09:01, schematic |
| balances of the pump deck under each change | copies of the fit's pump decks (model_pump_3_64 at tt and fast, its tight-reltol set-up at slow) with the sources, codes and held vctrl changed, one run a case, schematic; the decks and scripts are scratch files and are not kept |
| fb and ref edges in the deck | the same loop runs' waveforms, means over eight injections |
