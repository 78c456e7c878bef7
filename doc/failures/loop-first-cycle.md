# loop: first cycle after capture, and the DAC's release glitch

Two runs of the loop bench at tt on the schematic did not lock in their ten cycles, although the pump now started after its replica loop had settled (0.777 to 0.779 V on match at the pump start, against 0.736 V when the pump was started too early).

The first was the two-run form with a separate open-loop run (`signoff sim signoff/foydl.toml loop --corner tt`, development run from 03:28 on 2026-12-21, machine clock, fit before the settled-event change, band 4, icp 5, trim 78). Its open-loop points lay at 0.613 and 0.653 V, about 90 mV above lock, and the straight line through them put the lock 20 mV too high (start_offset_mv 19.8). The own errors were -5.0, -27.9, -14.3 and -6.5 ps, so the loop corrected the right way but had not settled.

The second was the first steered run (`--out build/signoff/loop2`, from 04:09, settled-event fit, band 4, icp 5, trim 75). Its second open-loop point lay at 0.519 V, 4 mV from the lock value, and vctrl started 6.2 mV high. The own errors were +30.9, -38.6, -18.8 and -12.7 ps.

## Causes

The first cycle after capture ends about 30 ps late. In both runs the error of that cycle was 25 to 35 ps later than the vctrl of the cycle explains (16 Kt dv with Kt near 98 ps/V). The ring waited at the multiplexer for the captured edge, and its first cycle from that stalled state is slower than the cycles that follow. The detector compared it, the pump moved vctrl up by about 12 mV, and the following cycles ran early.

The DAC's release moves vctrl for about 1 ns. When preset_en fell, vctrl dropped by 6.4 mV within 0.1 ns and came back within about 1 ns. The steered run read vctrl 2 ps after the release, inside that dip, so its kick added the dip to the 3 mV it needed.

## Fix

The pump and the DAC's release now come half a reference cycle after the first edge that follows the captured one, so the detector skips the late cycle. The logic's pump_en comes later still (one clk50 cycle after capture ends). The run reads the DAC's vctrl 0.1 ns before the release and takes the release as charge neutral, which the second run shows within 0.1 mV once the dip has passed. The measured cycles move one reference cycle later, and the run one cycle longer.
