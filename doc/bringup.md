# Loop bring-up

We closed the loop first on behavioural views of every block (`model/spice/`), then swapped groups of blocks for their transistor cells and kept the loop running after each swap. Every run below is `benches/loop.py` at tt through `signoff sim`, with the behavioural views chosen by a scratch configuration and `FOYDL_BEHAVIOURAL`. All figures here come from the schematic or, where a view is named behavioural, from that view.

## Steps

SWAP_TABLE

## Loop design from the measured gain

The plan sized the loop for Kt = 85 ps/V, Icp = 100 uA and C = 0.45 pF, which gives g = N Kt Icp / C = 0.30 at N = 16. The blocks measured differently, and the preset icp code follows the measurements rather than the plan.

| Quantity | Plan | Measured at tt | Run |
|---|---|---|---|
| Kt at 3.2 GHz | 85 ps/V | KT_MEASURED | KT_RUN |
| Pump charge per ps of error (icp code 2) | 0.22 mV/ps (100 uA into 0.45 pF) | 0.129 mV/ps | detector bench, schematic |
| Reset overlap | 0.35 ns | 0.52 ns | detector bench, schematic |
| Untrimmed detector offset | under 35 ps | -71 ps (ring first) | detector bench, schematic |
| Trim step | 1.5 ps | 2.8 ps | detector bench, schematic |

The pump delivers about half the charge that Icp/C predicts, so icp code 3 (129 uA) gives g of about 0.25 with the measured Kt, a bandwidth near 9 MHz. The trim covers about plus or minus 89 ps, so the preset trim code 7 cancels the untrimmed offset at tt. At the slow corner the offset (+126 ps) exceeds the trim's range.
