# logic and model: reference loss on the way

Building the reference-loss path met these failures, in scratch runs of the logic bench's cases with vvp (tt model parameters) on Tue Dec 22 2026 between 07:05 and 07:25 UTC, in one logic bench run through signoff and in one Yosys read.

The first reference-lost flag had an asynchronous set from ref_ok and an asynchronous reset from the logic's reset. Yosys's slang front end refused it ("multiple asynchronous loads unsupported"). The flag now keeps only the asynchronous set, and its reset and clear are synchronous. ref_det holds ref_ok low from power-up until the first reference edge, so the flag is defined before clk50 runs.

The model pump first handed a one-sided detector event to the filter in 1 ns slices from its start. In the half_cycle case the early reference edge then pumped vctrl to 1.02 V before the skip was flagged, and the model's vctrl assertion fired while the logic still reported lock. Slices now begin only once a one-sided event has lasted 6 ns, longer than a reference cycle, so a skipped cycle is still handed over whole at its end as before.

With the slices in place, a reference stopped low still left vctrl at 0.33 V when ref_det acted after 51 ns. The model's select flop flagged a skip at the close of every window whose reference edge had not come, and the skip held the detector in reset, so dn was set for only 100 ps a cycle. select_ff's skip latch needs the reference edge itself. A first repair flagged every late skip on the late edge instead, but that lengthened dn in each late cycle of a cold start, and cold_12_acquisition_inside_vctrl_window failed with vctrl at 1.20 V (N = 12 from 2 % slow, run through signoff at 07:22). The model now flags at the close as before, but only if a reference edge has come since the last untaken window, so a running reference behaves as before (the N = 12 case gives 0.375 to 0.772 V again) and a stopped one leaves dn set from its second window on, which pumps vctrl to 0 V 17 ns after the last edge.

The wake path first corrected the preset from a 32-cycle count, moving it only when the count was at least two off. A ring 3 % slower after the stop read 31, nothing was corrected, and the loop did not relock within 5 us. With 5 % and 6 % the correction was made but the loop still did not relock in 5 us, because one count of 32 is 3 % and the preset could land that far off. The wake count now has 128 cycles like the end counts, and a 3 % drift relocks with the preset raised by 18 codes.
