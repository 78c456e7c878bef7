# pfd: kit gate outputs over the thin-gate rating on fast edges

The whole transistor loop put the largest thin-gate voltage on xdut.xpfd.both_n, the output of the kit nand2 in the detector's reset path: 1.332 V at tt, 1.268 V at slow and 1.394 V at fast. Other kit nodes in the detector and in the select flop were over 1.32 V as well. The figure is close to 11 % over vdd at every corner, which pointed at coupling from an edge rather than at a supply or a bias.

## Cause

A static CMOS output that is about to fall first rises above vdd. When a fast edge reaches the gate input, the gate-drain capacitance of both devices couples it into the output while the PMOS is still holding that node up, and the NMOS has not yet started to pull it down. The bump is set by the ratio of that capacitance to the node's own capacitance and by how fast the input edge is compared with the holding PMOS. The kit cells are small and their outputs were lightly loaded, so each stage repeated it on the next one.

The pfd_gates scratch bench shows it at fast (schematic, 2 ns supply ramps, zero phase error). up and dn come from dfrbp_2 and rise together in about 35 ps, and both_n goes from 1.260 V to 1.406 V, 20 ps before it starts to fall. Both inputs couple at once, which makes this node the worst. Inside the buffer and the and3, net1 reached 1.347 V as both_n rose, both_d reached 1.337 V as net1 rose, and the and3's inner node reached 1.358 V as both_d rose. In the select flop the translator's inv_2 output drove an inv_1 (ref_b, the capture flop's clock) and the flag latch, and those nodes peaked at 1.38 V at fast.

## Fix

The reset path was rebuilt so that no fast edge meets a lightly loaded output.

| Node | Driver | Load added | Role |
|---|---|---|---|
| reset_n | a21oi_1 (up, dn, stretch) | 15 fF | falls through the stacked pair, so up and dn see only one NMOS drain on this node |
| both_n | nand2_1 (up, dn) | 40 fF | delayed copy of up and dn, off the path that sets the overlap |
| stretch | nand3_1 (en, skip_n, both_n) | 15 fF | holds reset_n low after the first flop clears, and carries en and skip; both_n sits on the lowest NMOS |
| skip_n | inv_1 (skip) | 15 fF | |

reset_n now falls one gate after up and dn instead of five. The 15 fF on it restores roughly the old overlap, and it also slows the reset edge into the flops, which lowered the flops' own node peaks by about 20 mV at fast. The 40 fF on both_n delays stretch, which replaces the old buffer's stretch of the reset pulse: at fast stretch is up 80 ps before the first flop clears.

In the select flop the reference reaches ref_b and the flag latch through a 10 kohm rppd, and flag, flag_n and ref_b carry MIM capacitors (10, 10 and 24 fF). set_n is not filtered, because a 10 kohm filter swallowed its short pulse and the flag never set (select_gates bench, fast, skipped at 0.42 V).

## Results

Largest voltage on a node that drives a thin gate, whole run with the power-up, schematic.

| Node group | Bench | tt before / after (V) | slow before / after (V) | fast before / after (V) |
|---|---|---|---|---|
| detector reset path | pfd_gates | 1.352 / 1.234 | not run / 1.169 | 1.413 / 1.301 |
| detector flops and inputs | pfd_gates | 1.289 / 1.289 | not run / 1.220 | 1.352 / 1.352 |
| select flop | select | 1.324 / 1.275 | 1.255 / 1.208 | 1.383 / 1.359 |
| select flop | select_gates | not run | not run | 1.382 / 1.336 |

| Overlap of up and dn at zero error | tt (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| before, detector bench record | 482 | 674 | 352 |
| before, pfd_gates | not run | not run | 349 |
| after, pfd_gates | 513 | 743 | 369 |

The overlap grows by 20 ps at fast, 31 ps at tt and 69 ps at slow against the detector bench's record, which the pfd_gates bench matched within 3 ps at fast. The old cell was not run at tt and slow in pfd_gates. A smaller capacitor on reset_n would take some of that back at the cost of the flops' node peaks.

Two groups are still over 1.32 V at fast, neither on the reset path. The detector flops' clkneg (1.352 V) is lifted by the clock edge from pfd_in's nand2_2, which is outside this cell, and the capture flop's master and slave nodes (net6 1.336 V, net5 1.330 V in select_gates) are lifted by the flop's own clock inverters. A slower clock edge only lowered them by about 10 mV for each doubling of the capacitor on ref_b. The select bench's own worst node at fast is now xsel.xrefc.lp (1.359 V), the divider node of the reference translator, which its 24 fF capacitor lifts during that bench's 200 ps vdd33 ramp. With the whole deck's 2 ns ramps in select_gates the translators' nodes stay under 1.24 V. The translator cell is unchanged here. The flag latch's capacitors delay skipped by 30 ps at fast (select bench, 382 to 411 ps from the reference edge). The bench's capture and skip drivers (kit buf_2) also reach 1.33 V and 1.32 V at fast, and in the IP those pins are driven by the logic and by the select flop's output buffer.

## Runs

| Figure | Run |
|---|---|
| both_n 1.332, 1.268, 1.394 V | loop bench, development runs of 2026-12-22 from 03:11 and the CI run of 05af5bb, schematic |
| reset path before, tt | pfd_gates, tt, schematic, Tue Dec 22 06:56 UTC 2026 |
| reset path before, fast, and the waveform figures | pfd_gates, fast, schematic, Tue Dec 22 07:23 UTC 2026 |
| reset path after, fast | pfd_gates, fast, schematic, Tue Dec 22 08:18 UTC 2026 |
| reset path after, tt and slow | pfd_gates, tt and slow in one call, schematic, from Tue Dec 22 08:27 UTC 2026 |
| select flop before | select, tt, slow and fast in one call, schematic, from Tue Dec 22 07:03 UTC 2026 |
| select flop after | select, tt, slow and fast in one call, schematic, from Tue Dec 22 08:06 UTC 2026 |
| select_gates before and after, fast | select_gates, fast, schematic, Tue Dec 22 2026 at 07:42 (CMOS side as before), 08:00 (set_n filtered, rejected) and 08:03 (kept) |
| overlap before | detector bench record in the design review's P2 |
