# ref_det: latch moved the trip point at slow and cold

The first ref_det had a weak latch on its sense inverter (0.3 um and 0.15 um wide, 0.5 um long), as ref_rx does, to keep the sense node clean while the timing node decays. At tt, slow and fast ref_ok fell 42.6, 51.0 and 33.6 ns after the last edge, but at the slow process with -40 C and 1.14 V it fell only after 63.3 ns, over the bench's 55 ns bound, and ref_det_ok was 0. At fast process, 125 C and 1.14 V it fell after 30.8 ns. To flip, the sense inverter's pmos must overcome the latch's nmos as well, and at ss and -40 C both thresholds are high, so the timing node had to sink well below mid-supply first.

The latch is now 0.15 um wide and 2 um long on both sides. It still holds the sense node against small steps, but it no longer sets the trip point, and the same crossing gives 50.0 ns (27.5 ns at fast, 125 C, 1.14 V).

Runs, all on the schematic in the ref_det bench:
- tt from Tue Dec 22 06:57 UTC 2026, slow and fast from 07:00 (first latch)
- slow at -40 C and fast at 125 C with vdd 1.14 V and vdd33 3.135 V, from 07:03 (first latch)
- the same two crossings from 07:11, with the weaker latch
