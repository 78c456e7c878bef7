# Transistor loop: lock, static phase error, jitter and agreement with the model

Each attempt is one set of loop bench runs, and each run judges five rows together: lock_typical and lock_3g2 (locked = 1), spe_loop (8 ps after trim), dj (12 ps peak to peak) and model_agreement (the model within 20 % of the transistors' answer to a 20 ps reference step). The first three attempts were aimed at the static phase error, and the later ones at lock in the measured cycles.

## Attempt 1

Loop bench (`loop`) at every corner, schematic, with preset codes (tt: band 4, icp 3, trim 0; slow: band 0, icp 3, trim 63; fast: band 8, icp 3, trim 7), 20 reference cycles of settling and 8 measured.

| Corner | locked | spe_ps | dj_pp_ps | fb minus reference at the multiplexer |
|---|---|---|---|---|
| tt | 1 | 61.4 | 62.4 | -52 ps |
| slow | 1 | 236.2 | 237.5 | -223 ps |
| fast | 1 | 115.3 | 116.7 | not read |

The loop bench prints locked, spe_ps and dj_pp_ps. It does not print the last column, and how that was read from the same runs is not recorded.

The loop holds lock, but with the ring's own edge at the multiplexer's B input well before the reference. The select window has already switched the multiplexer to A, so the ring stalls until the reference edge arrives and the injected cycle is stretched by the static phase error (370 ps against 309 ps at tt, which the bench does not print but which agrees with the 61.4 ps). The detector and pump balance that early edge with an offset of their own. The detector bench alone measured -71 ps at tt and +126 ps at slow (schematic), and step 3 of the loop bring-up, with transistor detector and counter on a behavioural ring, settled toward +26 ps at tt with trim code 7 (its log was not kept). The offset therefore depends strongly on what drives the detector's inputs.

The deterministic jitter is this same stretched cycle, so it follows the static phase error.

Next: measure the trim's effect inside the transistor loop (two or three codes at tt), find the source of the large integrated offset (the pump's jump in the second cycle after enable is one suspect), and close the trim loop from the sampling flop once the logic exists.

## Attempt 2

The pump was rebuilt after the review of release 0.1 (complementary switch drive, a buffer that holds the dump node at vctrl, a replica loop that equalises up and down, mirrors biased while the pump is off, a 7-bit trim that flows only in the reset overlap), and the detector's input cells and translator were rebuilt so that the ring's gated pulse passes at slow. On the detector bench (tt, slow and fast, schematic, vctrl held) the untrimmed offset fell from 61 to 236 ps to -14.9, -1.3 and -21.0 ps, inside the trim's reach at every corner.

The loop bench in the two-run form at tt (development run, schematic; model settling run chose band 4, icp 2, trim 78) captured the ring, with 16 edges and one injection in each measured cycle, but did not lock. vctrl rose through the ten cycles while the ring's own edge came 12, 105, 129 and 149 ps before the reference, so the printed spe_ps (109.0) and dj_pp_ps (165.3) are those of a loop moving away from lock, not a static error. At slow and fast the bench stopped in the fit before any transistor run.

Next: find why the closed deck corrects the wrong way while the detector bench does not (doc/failures/loop-closed-sign.md), then measure the static error after trim.

## Attempt 3

The pump now starts after its replica loop has settled, the pump fit reads settled detector events, and the loop bench steers vctrl to lock with two open-loop points inside its transistor run (doc/runs/loop.md). The whole closed transistor run at tt (`make loop-full CORNER=tt`, schematic, with the earlier fit and trim 78) locked from a start 31.6 mV off and settled with the ring's own edge 5.7 ps after the reference: spe_ps 6.79 and dj_pp_ps 7.34, both inside the limits.

The loop bench's captured run in CI (commit adf6259, schematic) started within 1.4, 0.1 and 5.6 mV of lock at tt, slow and fast, but the cycle in which the pump starts ended 17.7 ps (tt) and 36.6 ps (fast) early, and the loop was still settling in the four measured cycles:

| Corner | Own errors before the step, ps | spe_ps | dj_pp_ps | locked |
|---|---|---|---|---|
| tt | -17.7, +7.7, -1.6, +0.4 | 3.2 | 10.5 | 0 |
| slow | -4.3, +16.0, +7.5, +10.5 | 8.8 | 19.4 | 0 |
| fast | -36.6, +7.7, -8.7, -9.5 | 14.9 | 20.1 | 0 |

The model's answer to the step differed from the transistors' by 30.1, 34.8 and 69.0 % of the step (step_error_pct).

Next: measure from the fifth edge after capture, so the loop has three cycles to settle from the pump's start, and find the source of that start's early cycle (listed as pump_start_transient). At slow the errors settle toward about +10 ps, which points at the trim that the slow fit gives.

## Attempt 4

The measured cycles now start at the fifth reference edge after capture, so three detector events lie between the pump's start and the first measured cycle (development runs of the loop bench on 2026-12-21 from 09:01, machine clock, commit 595c623 with that change, schematic, 1.5 ps step). The codes were those of the CI run: band 4, icp 2, trim 76 at tt; band 0, icp 3, trim 76 at slow; band 9, icp 1, trim 77 at fast.

| Corner | Own errors, every cycle from the pump's start, ps | locked | spe_ps | dj_pp_ps | step_error_pct |
|---|---|---|---|---|---|
| tt | -17.7, +7.7, -1.6, **+0.4, -1.8, -2.2, -3.0** | 0 | 1.5 | 3.8 | 27.4 |
| slow | -4.3, +16.0, +7.5, **+10.5, +9.3, +9.8, +9.6** | 1 | 11.2 | 11.8 | 22.0 |
| fast | -36.6, +7.7, -8.7, **-9.5, -14.7, -17.6, -20.5** | 0 | 19.3 | 26.5 | 72.0 |

The measured cycles are in bold. The slow loop settles within two cycles and is in lock, but with the ring's own edge 9.6 ps late, so the static phase error is over its limit. At tt and fast the loop starts where the ring's own edge meets the reference and drifts from there toward its own static error: about 0.6 mV of vctrl a cycle at tt, and 2 to 3 mV at fast, where the whole closed run settled 36 ps early ("Whole closed transistor loop", Runs). At tt the error moves by under 1 ps a cycle, but the halves and vctrl_still checks still fail.

The loop's answer to the step differs from the model's in its second cycle: +6.7 ps at tt and +8.2 ps at slow against the model's +4.0 and +3.8 ps, and then it swings back within a cycle, while the model decays over several. At fast the drift toward -36 ps runs through the compared cycles.

A copy of the tt run with a 2.0 ps step instead of 1.5 ps gave own errors within 0.15 ps of these from the pump's start on (0.6 ps in the skipped cycle after capture), spe_ps 1.569 against 1.455 and dj_pp_ps 3.904 against 3.798, in 2773 CPU seconds against 3477.

Next: measure from the tenth edge, so the tt loop has settled, and find the source of the static error at slow and fast, where the fitted detector balance is within 2 ps of zero at the chosen trim.

## Attempt 5

The measured cycles start at the tenth reference edge after capture, so eight detector events lie between the pump's start and the first measured cycle. The transient steps at 2.0 ps, and the reference receiver is the rebuilt one (development runs on 2026-12-21 from 10:02, machine clock, schematic, the same codes as attempt 4; "Loop bench runs", Measured window and time step).

| Corner | Own errors in the measured cycles, ps | locked | spe_ps | dj_pp_ps | step_error_pct |
|---|---|---|---|---|---|
| tt | -4.1, -4.5, -4.8, -5.0 | 0 | 5.0 | 6.3 | 19.1 |
| slow | +9.3, +9.3, +9.3, +9.2 | 1 | 10.7 | 11.3 | 20.3 |
| fast | -25.1, -26.9, -28.3, -29.6 | 0 | 34.4 | 37.7 | 34.7 |

At tt every check passes except halves: the error still moves by about 0.3 ps a cycle, and its halves differ by 0.78 ps against 0.5. The drift shrinks by only about a tenth a cycle, more slowly than the model's loop gain gives (about a quarter). At slow the loop is in lock and the jitter is met, but the ring's own edge sits 9.3 ps late and the static phase error is 10.7 ps. At fast the loop runs toward the 36 ps early edge of the whole closed run. The model's answer to the step is now within 20 % at tt, and 20.3 % at slow.

The static error at slow and fast is the detector's balance in the closed deck, which differs from the fitted one by about +9 ps at slow and -35 ps at fast at the trim chosen. After these runs, copies of the fit's pump deck found the cause ("model: detector balance fitted away from the loop's vctrl"). The fit holds vctrl at 0.575 V and uses icp code 3, while the deck locks at 0.455 V at slow and 0.634 V at fast, at icp code 1 at fast. With the loop's vctrl, its icp code and the deck's own detector inputs, the pump deck balances at +10.3 ps at slow and -22.5 ps at fast, close to the loop.

Next: fit the detector's balance at the vctrl and icp code of the deck's lock, with inputs like the deck's, so that the model's calibration picks the trim that balances the transistor loop. Measuring from a later edge would let the tt loop finish settling, at about 80 CPU seconds a cycle.

## Attempt 6

A copy of attempt 5's bench at tt that measures from the sixteenth reference edge after capture, so that fourteen detector events lie between the pump's start and the first measured cycle (development run on 2026-12-21 from 11:22, machine clock, schematic, the same codes and fit). The own errors from the tenth event on were -5.04, -5.28, -5.43, and then **-5.56, -5.71, -5.83, -5.89** ps in the measured cycles.

| Corner | locked | spe_ps | dj_pp_ps | step_error_pct | cpu_s |
|---|---|---|---|---|---|
| tt | 1 | 6.4 | 7.4 | 21.0 | 3675 (the fit was already made) |

Every lock check passes, and the static phase error and the jitter are inside their limits at tt. The model's answer to the step is 21.0 % off, because the transistors answer its first cycle with +8.2 ps against the model's +4.0 ps. The bench in CI still measures from the tenth edge: this run ended after the CI run of the commit that carries this record had started, and the slow and fast corners were not run this way.

## Attempt 7

The bench now fits only what it uses and runs ten reference cycles on transistors after a short start, instead of 161 ns ("Loop bench runs"). The deck powers up with 2 ns ramps, the ring runs free at the model's vctrl from 12 ns for 16 cycles, and vctrl is charged to the vctrl at which the free ring puts its 16th edge at the model's predicted error. The detector skips the first edge after capture, the second is the settling event, and the four measured cycles follow. The pump fit uses edges like the deck's and a balance that follows vctrl ("model bench: pump fitted with vctrl held and fast detector edges"), and the model's ring follows the ring's law. The fan-out buffers were not yet in.

### First runs

Development runs on 2026-12-21 from 17:58 (machine clock), schematic, with the pump's slow nodes charged once after power-up. The fast corner's run was lost when a second run of the same bench emptied the folder.

| Figure | tt | slow |
|---|---|---|
| band, icp, trim | 4, 4, 80 | 0, 6, 85 |
| model lock vctrl, model error | 0.641 V, -1.5 ps | 0.700 V, +4.2 ps |
| deck_over_fit | 0.962 | 0.936 |
| vctrl for lock from the free-running point | 0.517 V | 0.451 V |
| own errors, settling event and measured cycles | -6.8; +21.1, +11.9, +15.6, +12.8 ps | +28.8, +27.4, +31.2, +32.6 ps |
| locked, spe_ps, dj_pp_ps | 0, 19.2, 19.9 | 0, 39.8, 45.0 |
| transistors' answer to the 20 ps step | -25.0, +7.3, -4.3, +0.3, -3.3 ps | -94.7, then no ring edge near the reference |
| model's answer | -20.0, +5.8, +5.1, +3.6, +2.4 ps | -20.0, +4.8, +4.9, +3.8, +2.9 ps |
| vctrl_excursion_mv, vctrl_current_na | 7.0, 69.9 | 602 (lost lock after the step) |
| vce_max_v, thin_gate_max_v | 1.300, 1.350 | 1.249, 1.270 |
| power_mw | 142.6 | 134.5 |
| cpu_s, fit and model included | 1354 | 1328 |

At tt the deck settles with its own edge about 13 ps late, at a vctrl 4.5 mV under the one the bench aimed for, where the model puts the balance at -1.5 ps. The errors alternate by about 4 ps from cycle to cycle, which the delay line's memory gives (alpha read from the step 0.40, K not measured because the errors before the step were still moving). vctrl also drifted by 3.8 mV between the charge and the pump's start: the pump's replica node (match) rose from 0.60 to 0.77 V over 15 ns after vctrl moved, and vctrl fell with it while the pump was off. At slow the free-running point put the lock 250 mV under the model's vctrl, the ring's own edge sat about 30 ps late, and the loop lost the ring after the step.

### Runs with the fan-out buffers

Development runs on 2026-12-21 from 19:11 (machine clock), schematic, with the fan-out buffers, the fitted memory and the pump's slow nodes charged again at the lock vctrl, and vctrl trimmed once more 2.2 ns before the pump starts. The model in these runs still applied the memory to every ring edge, and the logic's gain target was still 0.311 ("model: the delay line's memory breaks the single-pole bandwidth").

| Figure | tt | slow |
|---|---|---|
| band, icp, trim | 5, 3, 77 | 1, 7, 74 |
| deck_over_fit | 0.969 | 0.940 |
| vctrl for lock, start offset at the pump's start | 0.470 V, -0.8 mV | 0.344 V, -1.4 mV |
| own errors in the measured cycles | +14.4, +2.8, +10.0, +7.0 ps | +18.5, +6.0, +11.8, +11.2 ps |
| locked, spe_ps, dj_pp_ps | 0, 13.5, 15.6 | 0, 19.4, 19.5 (vctrl_window fails at 0.336 V) |
| transistors' answer to the step | -22.3, +11.5, -3.9, +3.6, -0.9 ps | -22.6, +13.6, -91.2, then lost |
| k_transistor, alpha read from the step | 0.07, 0.44 | not measured |
| step_error_pct | 42.1 | not measured |
| vctrl_excursion_mv, vctrl_current_na | 6.5, 44 | 17.2, -58 |
| power_mw, vce_max_v, thin_gate_max_v | 151.8, 1.229, 1.329 | 143.3, 1.199, 1.260 |
| cpu_s | 1519 | 1563 |

The buffers did not bring the fit's ring to the whole deck's: the deck still runs 3.1 % (tt) and 6.0 % (slow) faster at the same band and vctrl. At slow the band that the fit picks therefore needs 0.34 V on the deck, under the lock flag's window. The second charge holds the start within 1.4 mV of the aimed vctrl, but the deck settles 9 to 15 ps from the model's predicted error, and the memory keeps the errors alternating by 4 to 12 ps from cycle to cycle, so no corner is in lock in its four measured cycles. The transistor loop's gain read from the step (0.07 at tt) comes from errors that had not settled before the step and is not a measurement of the loop's gain.

Result: lock_typical, lock_3g2, spe_loop, dj and model_agreement stay unmet after attempt 7. The causes left are the model's balance against the deck's (about 9 ps at tt), the whole deck's ring against the fit's (3 to 6 %), and the memory, which makes the loop's answer alternate and settle slowly, so that ten cycles from a start a few ps off are not in lock. The next steps are the pump repair (design review G2, G10) and a delay line with less memory (G11).

### CI runs

The CI runs of commits 94f6322 and cfc0fe7 (2026-12-21 from 19:54 and 20:39, clean clones, schematic) carry the model with the memory on injected edges and the raised gain target, and gave the same figures:

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 5, 75 | 1, 7, 74 | 10, 4, 81 |
| own errors in the measured cycles | +19.4, +3.8, +10.2, +5.4 ps | +16.0, +4.9, +10.1, +9.0 ps | +10.8, -3.1, +1.1, -1.7 ps |
| locked, spe_ps, dj_pp_ps | 0, 15.3, 16.1 | 0, 17.0, 17.3 | 0, 4.4, 5.2 |
| step_error_pct | 53.9 | not measured, ring lost after the step | 52.1 |
| deck_over_fit | 0.969 | 0.940 | 0.990 |
| cpu_s (cfc0fe7) | 985 | 975 | 1044 |

At fast the static phase error and the jitter are inside their limits, but the errors still alternate and the loop is not in lock in four cycles.

### Runs with the band plate bleeds and the ring's lag

The whole deck's ring ran faster than the fit's because the open band capacitors' bottom plates floated: the supply ramp lifted them to 2.8 to 2.9 V, while the fit's ring deck starts from its operating point with them near 0.1 V ("dline: floating band plates made the whole deck's ring 3 % fast"). Each plate now bleeds to vss. The model's ring also follows vctrl through a fitted lag of about 2.2 ns, which the V-to-I and the swing replica give ("model: the ring follows vctrl at once, the deck's about 2 ns later"). The loop bench reads the transistors' balance from the ten cycles with the loop's recursion, takes the start that has not settled off the answer to the step, and steps the model at the same cycle after capture.

Development runs on 2026-12-21 from 22:48 (machine clock), commit 4336120, schematic, three corners at once on a machine with the model bench and two whole closed runs beside them. The k_transistor, alpha and bandwidth figures are read from the answer to the step as the bench of commit cb6b03c prints them; that run itself printed the gain of the whole sequence (0.457, 0.386 and 0.544). The CI run of commit 9ba742e from 23:20 on a clean clone gave the same figures, with k_transistor 0.434, 0.342 and 0.499 printed as in the table, and took 1013, 990 and 1132 CPU s.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 74 | 1, 7, 72 | 10, 5, 80 |
| deck_over_fit | 1.0019 | 0.9987 | 1.0038 |
| own errors, settling event, then the measured cycles | -20.0; +8.5, -1.2, +0.4, -2.1 ps | -6.2; +14.7, +4.0, +3.8, +1.0 ps | -25.7; +3.4, -5.0, -3.8, -5.1 ps |
| locked (failing checks) | 0 (steady, halves, vctrl_still) | 0 (same) | 0 (same) |
| spe_ps, dj_pp_ps | 4.96, 4.34 | 12.18, 10.32 | 1.20, 4.94 |
| transistors' answer to the 20 ps step | -20.7, +12.3, +1.6, +2.8, +0.5 ps | -21.0, +11.1, +1.6, +3.4, +1.0 ps | -20.3, +13.8, +0.5, +2.6, +0.6 ps |
| model's answer | -20.0, +12.2, +1.2, +3.2, +1.3 ps | -20.0, +10.4, +1.3, +3.0, +1.7 ps | -20.0, +13.3, +0.8, +3.6, +1.2 ps |
| step_error_pct | 4.1 | 4.8 | 5.0 |
| k_transistor, k_model, ratio | 0.433, 0.412, 1.05 | 0.343, 0.314, 1.09 | 0.499, 0.441, 1.13 |
| alpha read from the step, transistors and model | 0.164, 0.193 | 0.185, 0.198 | 0.185, 0.210 |
| bandwidth from k_transistor | 13.5 MHz | 10.2 MHz | 15.4 MHz |
| balance fitted to the ten cycles, model's predicted error | -3.4, -1.2 ps | -3.0, -1.8 ps | -5.5, -0.5 ps |
| vctrl_excursion_mv, vctrl_current_na | 7.0, 97 | 10.8, 44 | 8.8, 146 |
| power_mw, vce_max_v, thin_gate_max_v | 152.5, 1.228, 1.333 | 144.0, 1.201, 1.277 | 172.7, 1.255, 1.394 |
| cpu_s | 1056 | 1048 | 1254 |

The model now predicts the transistors' answer to the step within 4 to 5 % at every corner, and the transistors' gain within 5 to 13 %. The whole deck runs within 0.4 % of the fit. The loop is still not in lock in the ten cycles: the first measured cycle carries the capture's transient, which the delay line's saturated memory makes 34 to 60 ps long in the first cycle, and vctrl still drifts between events (the pump's current of design review G10). The whole closed runs, which give the loop 20 cycles before they measure, lock at tt and slow (doc/runs/loop_full.md).

Result: lock_typical, lock_3g2 and spe_loop (slow) stay unmet after attempt 7. dj is met at every corner, and model_agreement is met at every corner. The causes left are the capture's transient in a ten-cycle run and the pump's current between events; the repairs that follow are the pump's (G2, G10) and less memory in the delay line (G11).

### Runs with the HBTs' thermal nodes kicked

Most of the deck's HBTs warm through an 11.35 ns thermal network, so in the runs above the delay line held only about 40 % of its final rise when the free-running period was read, and the ring was still slowing through the ten cycles ("loop: the HBTs still warming through the ten cycles"). The captured run now takes each HBT's mean power over the reference cycle before the segment and kicks its thermal node to the temperature that power holds.

Development runs on 2026-12-22 from 03:11 (machine clock), schematic, three corners at once beside three other ngspice runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 74 | 1, 7, 72 | 10, 5, 80 |
| deck_over_fit | 1.0017 | 0.9997 | 1.0033 |
| difference of the segment's halves, largest thermal change over it | 0.18 ps, 0.33 K | 0.38 ps, 0.27 K | 0.23 ps, 0.39 K |
| own errors in the measured cycles | +8.6, -1.2, +0.3, -2.1 ps | +13.4, +2.2, +3.8, +0.8 ps | +2.6, -5.0, -4.0, -5.2 ps |
| locked (failing checks) | 0 (steady, halves, vctrl_still) | 0 (same) | 0 (same) |
| spe_ps, dj_pp_ps | 4.95, 4.24 | 11.16, 10.15 | 1.50, 5.07 |
| step_error_pct | 3.5 | 5.8 | 4.5 |
| k_transistor, k_model, ratio | 0.437, 0.412, 1.06 | 0.321, 0.314, 1.02 | 0.502, 0.441, 1.14 |
| bandwidth from k_transistor | 13.7 MHz | 9.4 MHz | 15.6 MHz |
| vctrl_excursion_mv, vctrl_current_na | 7.0, 96 | 10.1, 30 | 8.6, 144 |
| cpu_s | 1051 | 1000 | 1202 |

The kick takes the thermal drift out of the free-running point and moves slow's first measured cycle from +14.7 to +13.4 ps, but it does not change the picture: the capture's transient and the current into vctrl between events still keep every corner out of lock in the ten cycles, and spe_ps at slow stays over 8 ps.

## Attempt 8

The geometric icp DAC, the detector's rebuilt reset path, the source-switched tails in the select flop and the counter, and ref_det in the top cell. The pump keeps its release 0.2 amplifiers, because the repair without the r_mid resistor was not kept ("cp: the balance repair that was not kept").

Development runs on 2026-12-22 from 10:15 (machine clock), schematic, three corners at once beside the model and detector benches. The logic's icp weights were recomputed for the new DAC after these runs had started, so the codes that CI chooses can differ. The CI run of commit 7a409e4 from 11:56 (clean clone, empty HOME, green, SIGNOFF OPEN, 281 tests) gave the same figures at tt and slow. At fast it chose icp code 6 and read spe_ps 3.60, dj_pp_ps 8.55, step_error_pct 5.5, vctrl_excursion_mv 9.5 and vctrl_current_na 165, still locked 0.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 74 | 1, 7, 71 | 10, 5, 80 |
| deck_over_fit | 1.0015 | 0.9995 | 1.0028 |
| locked | 0 | 0 | 0 |
| spe_ps, dj_pp_ps | 8.91, 8.05 | 10.96, 9.59 | 1.05, 6.41 |
| step_error_pct | 6.2 | 5.2 | 4.0 |
| vctrl_excursion_mv, vctrl_current_na | 8.8, 132 | 10.8, 44 | 10.0, 172 |
| power_mw, vce_max_v, thin_gate_max_v | 152.1, 1.221, 1.361 | 143.7, 1.201, 1.294 | 172.2, 1.259, 1.427 |

Result: lock_typical, lock_3g2 and spe_loop (now at tt and slow) stay unmet. dj, hbt_vce, power at tt and model_agreement are met. The causes are unchanged from attempt 7: the capture's transient in the first measured cycle and the pump's current between events. The whole deck's largest thin-gate voltage rose at fast, on a node outside the detector's reset path that was not found yet.

### Attempt 8 with the pump's on-switch gates loaded

The second pump repair without the r_mid resistor ("cp: the balance repairs that were not kept") was run once in this form at tt and read spe_ps 29.6 and dj_pp_ps 36.8, with the start 10 mV off, so it was not kept. The released cell keeps release 0.2's replica and dump buffer and carries MOS capacitors on the on-switch gates. ref_det's delay is now an RC. Loads on the trim drivers were in the development runs of commit d9d313d (from 16:42) and were taken out, because with them the model bench's cold start at fast took 10.55 us ("cp: switch-driver gates over the thin-oxide rating"). Those runs differ from the ones below by at most 0.1 ps in spe_ps and dj_pp_ps.

CI run of commit 32ba77e on 2026-12-22 from 18:09 (machine clock), clean clone, empty HOME, green with SIGNOFF OPEN, schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 75 | 1, 7, 72 | 10, 6, 77 |
| deck_over_fit | 1.0015 | 0.9995 | 1.0034 |
| own errors, settling event, then the measured cycles | -29.7; +17.6, +1.0, +5.4, +0.6 ps | -17.1; +14.9, +2.5, +4.0, +0.6 ps | -22.5; +3.4, -6.5, -5.9, -7.4 ps |
| locked (failing checks) | 0 (steady, halves, vctrl_still) | 0 (same) | 0 (same) |
| spe_ps, dj_pp_ps | 11.02, 10.36 | 11.78, 10.44 | 3.07, 7.99 |
| step_error_pct | 6.4 | 5.8 | 4.6 |
| k_transistor, k_model | 0.326, 0.359 | 0.315, 0.299 | 0.492, 0.420 |
| balance fitted to the ten cycles, model's predicted error | -1.91, -0.24 ps | -3.54, -2.76 ps | -8.58, -0.41 ps |
| vctrl_excursion_mv, vctrl_current_na | 8.6, 141 | 9.8, 66 | 9.9, 177 |
| power_mw, vce_max_v, thin_gate_max_v | 152.1, 1.223, 1.303 | 143.7, 1.202, 1.239 | 172.4, 1.259, 1.363 |
| cpu_s | 988 | 955 | 1098 |

Result: lock_typical, lock_3g2 and spe_loop (tt and slow) stay unmet. dj, hbt_vce, power at tt and model_agreement stay met. The capture's transient still dominates the first measured cycle (+17.6 ps at tt, +14.9 at slow), and the current between events is unchanged, because the pump's replica is that of release 0.2.

## Attempt 9

The ten cycles now start in lock, with no capture. The deck powers up with the pump and injection off, the reference running and the ring free, and the preset DAC holds the model's code while the ring's period is read over 16 cycles from 12 ns, after the first thermal kick. A bench source of 100 ohm then holds vctrl at the lock value that this period gives, because a floating vctrl follows the dump buffer's settling with the pump off ("loop: vctrl drifts while the pump is off, so the start in lock holds it"). A second kick brings each HBT's thermal node to the temperature of its power at the held vctrl. Late in the low phase that ends 7.8 ns or more after the hold, the bench reads the ring's period over the reference cycle before, moves the hold by the period's error (the early correction), finds the window's ring edge from the select flop's master and tapb, and stretches that one low phase by 0 to 5 ns, so that the reference edge two cycles later lands on the ring's own edge plus the aimed balance. inj_en rises 2.2 ns before that edge, the period over the cycle before it sets a fine correction 0.6 ns after it, and pump_en releases the hold 2 ns after it. One settling event, four measured cycles, the 20 ps step and five compared cycles follow, about 87 ns in all. The aimed balance is the error of zero charge of a pump deck run at the run's codes and the model's lock vctrl, with four events at +4 ps and then four at -4 ps, so that each event's charge carries the vctrl tail that the dump buffer's recovery leaves between events.

Development runs of commit ec23683 on 2026-12-22 from 21:29 (machine clock), schematic, three corners at once beside two other ngspice runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 75 | 1, 7, 72 | 10, 6, 77 |
| reference delay, ns | 1.066 | 1.008 | 0.577 |
| early and fine correction of vctrl, mV | 2.13, -1.38 | 6.49, 0.14 | -3.27, -1.92 |
| placement error at the first injection, ps | -5.1 | -1.9 | -3.9 |
| aimed balance, balance fitted to the ten cycles, ps | -0.06, -2.43 | -4.17, -1.88 | -7.12, -8.61 |
| own errors, settling event, then the measured cycles, ps | +0.28; -0.34, -0.49, -1.29, -1.79 | -7.89; -5.29, -2.93, -1.95, -1.72 | -5.82; -6.83, -7.40, -7.90, -8.22 |
| errors at the injected edge, ps | -2.89, -2.74, -1.77, -1.17 | +1.34, -1.63, -2.86, -3.16 | +6.58, +7.35, +8.02, +8.45 |
| locked (failing checks) | 0 (halves) | 0 (steady, halves, vctrl_still) | 0 (halves) |
| spe_ps, dj_pp_ps | 2.14, 3.10 | 1.58, 3.76 | 7.60, 9.14 |
| step_error_pct, k_transistor, k_model | 3.1, 0.378, 0.359 | 8.2, 0.323, 0.299 | 5.5, 0.482, 0.420 |
| select pulses at the first two injections, ps | 157.8, 152.4 | 156.5, 158.5 | 165.2, 159.6 |
| up and dn before the first event, V | 0.001 | 0.001 | 0.001 |
| largest thermal drift over the measured cycles, K | -0.59 | -0.62 | +0.60 |
| vctrl_current_na | 78 | -38 | 151 |
| cpu_s | 915 | 880 | 1073 |

The capture's transient is gone: the first injection is a normal one at every corner (two full select pulses, no skipped flag, both detector flops clear before the first event), and the own errors no longer jump by 20 to 30 ps. spe_ps is now met at every corner, and the loop bench stays inside 18 CPU minutes a corner. What keeps every corner out of lock is the aimed balance. The pump deck puts it 2.4 ps late at tt, 2.3 ps early at slow and 1.5 ps late at fast against the balance that the ten cycles show, so the loop is still moving towards its own balance through the measured cycles, and the halves check (0.5 ps) fails. At slow the start is also 3 to 6 ps off, which fails steady and vctrl_still. The same pump run with the fan-out buffers in front of the detector cells (a scratch deck, 21:58) read -1.00, -7.28 and -8.77 ps, no nearer at tt and further at slow, so the difference is not the buffers alone. At slow the pump run's vctrl sat 35 mV above the lock vctrl (0.537 V against 0.501 V) while its events ran, where the charge at zero error moves by about 0.04 fC a mV, which may account for slow's share. At tt it sat 3 mV below, and tt's 2.4 ps is not explained yet. A pump run with vctrl held through 20 kohm as well as the fan-out buffers (scratch deck, 22:07) read -1.44, -8.02 and -4.22 ps, further off at slow and fast, so holding vctrl is not the answer either. A next attempt must find what the deck's detector sees that the pump deck does not, for example the deck's own bias line or the select flop's window. Earlier development runs of this start, from 20:10 to 21:10, read the ring's period before it had followed the hold and placed the first edge 5 to 27 ps off. They are not counted as attempts.

### Attempt 9 in CI, with the detector's reset at the window's close

CI run of commit cb18d1a on 2026-12-22 from 22:43 (machine clock), clean clone, empty HOME, SIGNOFF OPEN, schematic. The cells now carry the detector's reset at the select window's close and sel's own buffer and translator ("pfd: lone reset that cut the overlap or came too late").

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 75 | 1, 7, 72 | 10, 6, 77 |
| reference delay, ns | 1.101 | 1.025 | 0.593 |
| early and fine correction of vctrl, mV | 1.95, -0.53 | 6.40, -0.19 | -3.22, -1.70 |
| placement error at the first injection, ps | -2.2 | -3.3 | -3.2 |
| aimed balance, balance fitted to the ten cycles, ps | -0.44, -2.42 | -4.97, -1.78 | -7.14, -8.48 |
| own errors, settling event, then the measured cycles, ps | -1.34; -0.66, -0.97, -1.53, -1.98 | -9.25; -6.22, -3.97, -2.88, -2.07 | -6.19; -6.77, -7.38, -7.84, -8.14 |
| errors at the injected edge, ps | -2.66, -2.30, -1.62, -1.06 | +2.23, -0.58, -1.93, -2.97 | +6.43, +7.24, +7.86, +8.26 |
| locked (failing checks) | 0 (halves) | 0 (steady, halves, vctrl_still) | 0 (halves) |
| spe_ps, dj_pp_ps | 1.91, 2.63 | 0.81, 3.50 | 7.45, 8.91 |
| step_error_pct, k_transistor, k_model | 3.2, 0.382, 0.363 | 7.4, 0.298, 0.303 | 4.7, 0.487, 0.445 |
| power_mw, vce_max_v, thin_gate_max_v | 156.8, 1.210, 1.306 | 147.8, 1.181, 1.239 | 177.9, 1.252, 1.366 |
| select window margins, ps | 54.9 / 98.0 | 48.8 / 102.1 | 59.0 / 95.2 |
| cpu_s | 1042 | 1006 | 1188 |

Result: spe_loop, dj, hbt_vce, power at tt and model_agreement are met. lock_typical and lock_3g2 stay unmet on the aimed balance, as in the development runs. The detector's new buffer, translator and inverters add 4.6 mW at tt (152.1 mW before), and its sel_n is now the deck's largest thin-gate node at tt and fast.
