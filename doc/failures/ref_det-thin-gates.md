# ref_det: the kit delay gate's inner nodes over the thin-gate rating

Once the reference detector was in the top cell, the whole deck's largest thin-gate voltage was net2 inside its delay gate (xdut.xrd.xd.net2, a kit sg13g2_dlygate4sd3_1): 1.361 V at tt and 1.427 V at fast in the loop bench, with net3 of the same cell second at 1.350 and 1.415 V. Both peaks come on every reference edge, not in the power-up ramp. The detector's own bench never printed gate voltages, so the node had not been looked at.

## Cause

The delay gate is four inverters, the middle two with 0.5 um channels so that they are slow. A long-channel PMOS that is on with its drain at vdd has half of its large gate-channel capacitance on the drain, while its NMOS is still off. When the gate input moves fast, that capacitance lifts the output before the weak NMOS can pull it down.

In the ref_det_gates scratch deck at fast, ref_cmos falls in about 40 ps and the cell's first inverter (net1) rises in 50 ps. net2 goes from 1.26 V to 1.427 V while net1 crosses mid-supply, and only then falls. On the rising reference edge net2 is pulled to -0.15 V instead, and its slow rise lifts net3 to 1.415 V through the next long-channel stage in the same way. The ratio of channel capacitance to node capacitance is fixed inside the kit cell, so nothing outside it can be loaded. Two of our own nodes were just over the rating as well: charge_n (1.321 V), kicked by the ref_cmos rising edge through the nand2_2, and ref_late_n (1.320 V), kicked by the delay gate's fast output edge.

## Fix

The kit delay gate and the inverter after it were replaced by an RC and one inverter, and charge_n got a capacitor.

| Device | Value | Reason |
|---|---|---|
| XRD, rppd 0.5 by 19 um | 10 kohm | delay of the pulse, rppd for its small spread over temperature |
| XCD, cap_cmim 5.8 by 5.8 um | 50 fF | with XRD, a pulse of 0.45 to 0.7 ns over the corners |
| XI, inv_1 | | now reads the slow RC node, so its output does not overshoot |
| XCG, cap_cmim 2.2 by 2.2 um | 7 fF | lowers the kick on charge_n from ref_cmos |

The RC node follows ref_cmos and cannot pass it. XI's input is slow, so its PMOS holds ref_late_n while it switches. A 15 fF capacitor on charge_n took its peak to 1.300 V at fast but delayed ref_ok's return by 110 ps at slow, and 7 fF gives 1.309 V for 55 ps. The new delay is slightly longer than the kit cell's at every corner, so the timing node is charged a little higher. ref_cmos edges are 0.3 to 0.9 ps later, because the RC loads it a little more than the kit cell's small input inverter.

## Results

Schematic, 2 ns supply ramps in ref_det_gates and in the loop bench, 5 ns in the ref_det bench.

| Figure | Bench | tt before / after | slow before / after | fast before / after |
|---|---|---|---|---|
| largest thin gate of the detector and ref_cmos (V) | ref_det_gates | 1.361 / 1.247 | 1.294 / 1.181 | 1.427 / 1.309 |
| charge pulse at the 0.6 V level (ps) | ref_det_gates | 390 / 560 | 563 / 699 | 279 / 438 |
| ref_ok falls after the last edge (ns) | ref_det | 35.05 / 35.41 | 42.80 / 43.06 | 27.93 / 28.23 |
| ref_ok rises after the first new edge (ns) | ref_det | 0.532 / 0.566 | 0.752 / 0.807 | 0.371 / 0.393 |
| timing node's lowest while running (V) | ref_det | 0.972 / 0.979 | 0.962 / 0.966 | 0.971 / 0.979 |
| the detector's largest thin gate in the whole deck (V) | loop | 1.361 / 1.246 | 1.294 / 1.181 | 1.427 / 1.308 |
| whole deck's largest thin gate (V) | loop | 1.361 / 1.303 | 1.294 / 1.239 | 1.427 / 1.362 |

The slow figures before are the whole deck's largest from an earlier run, which equals net2's 1.294 V in ref_det_gates.

The ref_det bench still passes at every corner (ref_det_ok 1). At the slow process with -40 C and 1.14 V, ref_ok now falls 50.69 ns after the last edge instead of 50.01 ns, and rises 0.809 ns after the first new edge instead of 0.787 ns, so the interface now gives 27 to 51 ns for the fall.

At the fast process with 125 C and 1.14 V the ref_det bench no longer finishes. ngspice stops with a time step too small at 107.4 ns, on the cascode HBT of cmos2cml (xconv.xqp), which shares ref_cmos with the detector. Variants with a 5.6 um capacitor in XCD or 15 fF in XCG stop the same way at 17.4 ns, and gmin and rshunt change nothing, while the old cell gives 27.48 ns there. Each stop comes about 0.4 ns after a rising reference edge, when XI switches. The failure is in trap's truncation-error control: the same deck with gear, or with trap and trtol=1, finishes and gives 27.51 ns for the fall and 0.50 ns for the rise (ref_det_ok 1), against 27.48 and 0.46 ns for the old cell. The bench keeps its options, so that crossing still stops.

In the whole deck the detector is now under 1.32 V at every corner. The largest thin gate has moved to the pump's trim switch drive (xdut.xcp.tk_off_g), which is over the rating at fast, as are nodes in div4, pfd_in, the detector's flops and the select flop. The other loop figures moved by less than 0.05 ps (spe 8.907 to 8.953 ps at tt, 3.596 to 3.587 ps at fast, 10.96 to 10.976 ps at slow), which is about the shift of the ref_cmos edge.

## Runs

| Figure | Run |
|---|---|
| loop before | loop bench, tt and fast, schematic, Tue Dec 22 2026 from 14:17 and 14:15, cells of commit aefb8fd; slow from the pending list's development run of 2026-12-22 from 10:15 |
| loop after | loop bench, tt and fast from 15:13 and slow from 15:41, schematic, Tue Dec 22 2026 |
| ref_det_gates before | ref_det_gates, fast, tt and slow one at a time, schematic, Tue Dec 22 2026 from 14:47, 14:50 and 14:52, with the kit cell's net1 to net3 in the node list |
| ref_det_gates after | ref_det_gates, fast, tt and slow one at a time, schematic, Tue Dec 22 2026 from 15:33, 15:35 and 15:37 |
| ref_det before | ref_det, tt, slow and fast one at a time, schematic, Tue Dec 22 2026 from 14:50 |
| ref_det after | ref_det, slow from 15:12 and tt from 15:40 and fast from 15:41, schematic |
| 15 fF on charge_n | ref_det_gates, fast, 15:03, and ref_det, slow, 15:05, schematic; not kept |
| cold crossing, before and after | ref_det at slow with temp -40, vdd 1.14 and vdd33 3.135, schematic, after from 15:50, before from 16:01 with the old cell in a scratch copy of the bench |
| hot crossing, before and after | ref_det at fast with temp 125, vdd 1.14 and vdd33 3.135, schematic, after from 15:51 (stopped), before from 15:53 with the old cell in a scratch copy; the variants and the gmin run from 15:55 to 16:00, gear and trtol=1 from 16:04, all in scratch copies, not kept |
