# logic: vctrl ran away when the ring was half a reference cycle late

tb_step (model view, N = 16, band 4, icp 2, trim 50, made-up tt parameters) with a reference step of -2500 ps, which leaves the ring half a reference cycle late, took vctrl from 0.59 V to 2.25 V within 60 reference cycles, and the loop never captured again. The opposite step of +2500 ps recovered, with vctrl between 0.41 and 0.75 V.

When the ring is late the reference edge comes before the select window opens, so sel stays low and the detector's up flop, set by the reference, is cleared only when the skip is flagged at the window's opening. That event pumps up for up to half a reference cycle, about 0.45 V at icp code 2, in every skipped cycle. A ring that is early gets only sel_late_s of down current before the skip, which is why that direction recovers.

The logic now starts every recapture (after 32 clk50 cycles of skips) from the stored preset, so the loop comes back. In the logic bench a half-cycle jump in lock is relocked within 10 us. The excursion itself stays, with vctrl at the rail for a few hundred ns, until the pump is gated to cycles whose reference edge fell inside the window, as the plan keeps for this case. The model's filter now clamps vctrl to 0 and 1.2 V.
