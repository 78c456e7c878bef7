# Loop bring-up

We closed the loop first on behavioural views of every block (`model/spice/`), then swapped groups of blocks for their transistor cells and kept the loop running after each swap. Every run below is `benches/loop.py` at tt through `signoff sim`, with the behavioural views chosen by a scratch configuration and `FOYDL_BEHAVIOURAL`. All figures here come from the schematic or, where a view is named behavioural, from that view.

## Steps

| Step | Transistor cells | Behavioural views | Result at tt | CPU |
|---|---|---|---|---|
| 1 | none | all | locked, error -2.2 ps held over 8 cycles, 16 edges a cycle, window margins 41 and 112 ps | 22 s |
| 2 | pfd_in, cml2cmos, cml_and, cml_ef, cml_tie, pfd, cp, cfilt | ring, counter, select and sampling flops, reference path, bias, driver | loop closed and settling: the error fell from 34 to 18 ps over the last 8 cycles, not yet within 2 ps, so not locked | 7.5 min |
| 3 | step 2 and counter, select_ff, sample_ff, cml_latch, cml_buf | ring, reference path, bias, driver | loop closed, 16 edges in every cycle, margins 47 and 109 ps; the error fell from 43 to 28 ps toward about +26 ps with trim code 7, not yet locked after 14 cycles | 17 min |
| 4 | every block | none | locked, 16 edges in each of the last 8 cycles, error held at +61.4 ps (trim code 0), margins 57 and 99 ps | 43 min |

Step 3 showed why the loop was slow to settle: in the second reference cycle after the first injection vctrl fell by 72 mV, about fourteen times what the 31 ps error asked for, and two cycles later a skipped injection left up set for a reference cycle and took vctrl to 1.19 V, far outside its window. The ring then ran 325 ps early, the select window stalled its edge until the reference arrived, and the loop recovered within about 80 ns. The detector bench shows a jump of the same kind (-46 mV in its second cycle). The cause is not found yet, so the loop bench settles for 20 reference cycles and the jump stands as an open item. The whole transistor loop at tt shows the same excursion, to 1.19 V near 35 ns, and settles by about 70 ns (doc/plots/lock_transient.png).


## Loop design from the measured gain

The plan sized the loop for Kt = 85 ps/V, Icp = 100 uA and C = 0.45 pF, which gives g = N Kt Icp / C = 0.30 at N = 16. The blocks measured differently, and the preset icp code follows the measurements rather than the plan.

| Quantity | Plan | Measured at tt | Run |
|---|---|---|---|
| Kt at 3.2 GHz | 85 ps/V | 100.9 ps/V in the dline bench (band 4), 90.7 ps/V in the loop's own open-loop run | dline and loop, schematic |
| Pump charge per ps of error (icp code 2) | 0.22 mV/ps (100 uA into 0.45 pF) | 0.129 mV/ps | detector bench, schematic |
| Reset overlap | 0.35 ns | 0.52 ns | detector bench, schematic |
| Untrimmed detector offset | under 35 ps | -71 ps (ring first) | detector bench, schematic |
| Trim step | 1.5 ps | 2.8 ps | detector bench, schematic |

The pump delivers about half the charge that Icp/C predicts, so icp code 3 (129 uA) gives g of about 0.25 with the measured Kt, a bandwidth near 9 MHz. The trim covers about plus or minus 89 ps, so the preset trim code 7 cancels the untrimmed offset at tt. At the slow corner the offset (+126 ps) exceeds the trim's range.
