# Loop bring-up

We closed the loop first on behavioural views of every block (`model/spice/`), then swapped groups of blocks for their transistor cells and kept the loop running after each swap. Each step is a run of the loop bench (`benches/loop.py`) at tt through `signoff sim`, with the behavioural views chosen by a scratch configuration and `FOYDL_BEHAVIOURAL`. A cell named as transistors is its schematic, and a block named as behavioural is its view in `model/spice`. Step 4 and the block bench figures below come from the benches of release 0.1.

## Steps

| Step | Transistor cells | Behavioural views | Result at tt | CPU | Record |
|---|---|---|---|---|---|
| 1 | none | all | locked, error -2.2 ps held over 8 cycles, 16 edges a cycle, window margins 41 and 112 ps | 22 s | log not kept |
| 2 | pfd_in, cml2cmos, cml_and, cml_ef, cml_tie, pfd, cp, cfilt | ring, counter, select and sampling flops, reference path, bias, driver | loop closed and settling: the error fell from 34 to 18 ps over the last 8 cycles, not yet within 2 ps, so not locked | 7.5 min | log not kept |
| 3 | step 2 and counter, select_ff, sample_ff, cml_latch, cml_buf | ring, reference path, bias, driver | loop closed, 16 edges in every cycle, margins 47 and 109 ps. The error fell from 43 to 28 ps toward about +26 ps with trim code 7, not yet locked after 14 cycles | 17 min | log not kept |
| 4 | every block | none | locked, 16 edges in each of the last 8 cycles, error held at +61.4 ps (trim code 0), margins 56.8 and 98.9 ps | 43 min (2595 s) | loop, tt, schematic, as in the project's results table |

The logs of steps 1 to 3 were not kept, so their figures are not confirmed. The release 0.1 loop bench presets trim code 0 at tt and sets band 3 whenever `FOYDL_BEHAVIOURAL` is set, so it cannot give the trim code 7 of step 3. That step ran on an earlier loop bench, which took its codes from `FOYDL_BAND`, `FOYDL_ICP` and `FOYDL_TRIM` (7, 2 and 32 unless set). The band and icp codes of steps 1 to 3 are not recorded.

## Settling

In step 3 vctrl fell by 72 mV in the second reference cycle after the first injection, about fourteen times what the 31 ps error asked for. Two cycles later a skipped injection left up set for a whole reference cycle and took vctrl to 1.19 V, far outside its window. The ring then ran 325 ps early, the select window held its edge until the reference arrived, and the loop recovered within about 80 ns. These step 3 figures come from the log that was not kept and are not confirmed. The ratio of fourteen also depends on the icp code, which is not recorded for that step.

The step 4 run (loop, tt, schematic) shows the same behaviour in its vctrl plot (doc/plots/lock_transient.png): a drop of about 70 mV near 22 ns, the excursion to 1.19 V near 35 ns, and vctrl settled by about 70 ns. The detector bench (tt, schematic) shows a jump of the same kind, -46 mV in its second cycle. That bench runs three offsets (-20, 0 and +20 ps) and prints the jump for each, and which offset gave -46 mV is not recorded. The cause is not found yet, so the loop bench settles for 20 reference cycles and the jump stands as an open item.

## Loop design from the measured gain

The plan sized the loop for Kt = 85 ps/V, Icp = 100 uA and C = 0.45 pF, which gives g = N Kt Icp / C = 0.30 at N = 16. The blocks measured differently, and the preset icp code follows the measurements rather than the plan. The detector bench holds its pump at icp code 2 and trim code 32 and feeds the bias from a current source into a diode.

| Quantity | Plan | Measured | Run |
|---|---|---|---|
| Kt at 3.2 GHz | 85 ps/V | 100.9 ps/V (band 4) | dline, tt, schematic (`kt_ps_per_v` of the post script) |
| Kt at 3.2 GHz, loop's own open-loop runs | 85 ps/V | 90.7 ps/V | loop, tt, schematic (`kt_ps_per_v`) |
| Pump charge per ps of error (icp code 2) | 0.22 mV/ps (100 uA into 0.45 pF) | 0.129 mV/ps | detector, tt, schematic (`gain_mv_per_ps`) |
| Icp at code 3 | 131 uA (legs of 50, 27 and 54 uA) | 129 uA, not confirmed | detector, tt, schematic. The bench prints the up and down currents apart, and which of them gave 129 uA is not recorded |
| Reset overlap | 0.35 ns | 0.52 ns | detector, tt, schematic (`overlap_ns`) |
| Untrimmed detector offset | under 35 ps | -71 ps (ring first) | detector, tt, schematic (`spe_untrimmed_ps`) |
| Untrimmed detector offset at slow | under 35 ps | +126 ps | detector, slow, schematic (`spe_untrimmed_ps`) |
| Trim step | 1.5 ps | 2.8 ps | detector, tt, schematic (`trim_step_ps`) |

Note that the release 0.1 detector bench reads vctrl in a cycle where the pump has not settled. The design review of release 0.1 found its offsets and its gain wrong for that reason, and the slow trim preset below was chosen from them.

The pump delivers about half the charge that Icp/C predicts, so icp code 3 gives g of about 0.25 with the dline Kt, a bandwidth near 9 MHz. Both figures are worked out from the table, not simulated.

The trim is offset binary about code 32, at 2.8 ps a code, so it reaches about 89 ps either way at tt. The -71 ps offset called for code 7, and step 3 ran with code 7 and settled toward +26 ps. The release 0.1 loop bench therefore presets code 0 at tt, the end of the range, and step 4 with code 0 held the error at +61.4 ps. At slow the detector bench's offset (+126 ps) exceeds the trim's range, so the slow preset is code 63. The fast preset is code 7, and no recorded run lies behind it.
