# Whole closed transistor loop

`benches/loop_full.py` runs the whole transistor deck closed for 28 reference cycles after capture and judges the last 8 with the loop bench's lock rules. It uses the loop bench's own fit of one band, the model's settling run with that band set by hand, and the loop bench's captured run (`transistor_loop.captured_run`): 2 ns supply ramps, the preset DAC holding the model's vctrl while the ring runs free, a free-running point from 12 ns that gives the lock vctrl, and a bench charge that moves vctrl 15 mV above it before capture, so the ring starts fast. It takes about 30 CPU minutes a corner, so no row names it and CI does not run it. It runs as `make loop-full CORNER=tt` (slow, fast).

## Runs on the present cells

`signoff sim signoff/foydl.toml loop_full --corner tt,slow,fast` from 03:00 to 03:32 on 2026-12-23 (machine clock) on commit 42de8c1, schematic, with the detector's reset at the select window's close and the delay line built of four dline_stage instances. The model gives the run only its codes and lock point.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, icp, trim | 5, 6, 75 | 1, 7, 72 | 10, 6, 77 |
| deck_over_fit | 1.0013 | 0.9996 | 1.0034 |
| start_offset_mv at the pump's start | 13.0 | 11.9 | 12.3 |
| own errors, first five cycles after capture | +31.9, -33.6, -7.0, -6.7, -4.2 ps | +25.1, -25.2, -6.9, -6.3, -3.1 ps | +57.0, -62.3, -6.1, -7.7, -8.1 ps |
| own errors, last 8 cycles | -3.35 to -3.40 ps | -4.24 to -4.30 ps | -8.64 to -8.68 ps |
| errors at the injected edge, last 8 cycles | +0.66 to +0.72 ps | -0.25 to -0.32 ps | +8.92 to +8.96 ps |
| locked | 1 | 1 | 1 |
| spe_ps, dj_pp_ps | 0.69, 1.45 | 0.29, 1.30 | 8.94 (not met), 9.59 |
| vctrl_v | 0.5411 | 0.5034 | 0.6247 |
| sel margins, ps | 54.7 / 98.2 | 48.9 / 102.2 | 59.0 / 95.4 |
| power_mw | 156.76 | 147.78 | 177.94 |
| vce_max_v, thin_gate_max_v | 1.235, 1.305 | 1.202, 1.239 | 1.252, 1.365 |
| cpu_s | 1629 | 1594 | 1910 |

The whole closed transistor loop locks at every corner from a start 12 to 13 mV above its lock vctrl and holds every lock condition over its last 8 cycles. With the model's trim codes the settled static phase error is 0.69 ps at tt and 0.29 ps at slow, and 8.94 ps at fast, over the specification's 8 ps, while the loop bench's ten cycles read 7.45 ps at fast from cycles that have not settled (listed as spe_settled_fast). The jitter is inside 12 ps at every corner. The own error settles within 0.05 ps of its end value by about the 8th event at tt, the 14th at slow and the 10th at fast. Every figure here was read at the trim code that the model's calibration chose, not at the code that the logic's tracking reaches, where the sampling flop's early bit flips. That code lies lower at tt and slow and at or below the model's code at fast, and no bench has run the loop there. The error at the injected edge is larger there, close to the 8 ps limit at tt (whole-deck runs at N = 16 at trims near those codes, made outside the benches and not recorded in the project), so these figures are not the specification's static phase error after trim. The figures equal those of the same cells before the delay line was split into stage instances (design review L7) to the printed digit. The thin-gate figure at fast is over 1.32 V (thin_gate_overshoot), and the power at fast is over 160 mW, which the specification holds at tt only.

The runs of 2026-12-22 from 03:33 on commit 8180152, before the detector's reset at the window's close and the pump's on-switch loads, locked at every corner with spe 2.14, 0.86 and 5.71 ps and dj 2.94, 1.56 and 6.40 ps.

## Runs of release 0.2

The bench of release 0.2 was release 0.1's loop run carried over to the release 0.2 cells. It takes a corner's band, icp and trim codes from the model's calibration, as the loop bench does, finds the vctrl for 3.2 GHz in the same open-loop transistor run, and then runs the whole transistor deck closed from a cold power-up. The preset DAC holds vctrl through power-up at the code nearest 15 mV above the lock value, the ring is captured on a reference edge as the logic would do it, and the pump starts half a reference cycle later. The run settles for 20 reference cycles and is judged on the last 8 with the same lock rules as the loop bench. It takes over 30 CPU minutes a corner, so no row names it and CI does not run it. It ran as `make loop-full CORNER=tt` (slow, fast).


| Figure | tt | slow | fast |
|---|---|---|---|
| run | `signoff sim signoff/foydl.toml loop_full --corner tt`, from 03:30 on 2026-12-21 (machine clock) | `--corner slow --out build/signoff/loopfull_sf`, from 05:07 | same run, fast |
| view | schematic | schematic | schematic |
| fit, codes | before the settled-event change; band 4, icp 5, trim 78 | settled-event fit; band 0, icp 3, trim 76 | settled-event fit; band 9, icp 1, trim 77 |
| open-loop points | 303.54 ps at 0.6132 V, 299.78 ps at 0.6529 V | 293.13 ps at 0.6917 V, 297.14 ps at 0.6452 V | 309.16 ps at 0.6501 V, 305.61 ps at 0.6814 V |
| preset code held through power-up, start_offset_mv | 33, +31.6 | 36, +42.9 | 35, +14.6 |
| first_error_ps (first compared cycle) | -21.0 | -51.4 | -33.2 |
| counts, last 8 cycles | 16 in each | 16 in each | 16 in each |
| own errors, last 8 cycles, ps | +5.68 to +5.76 | +8.20 to +8.82 | -35.95 to -36.32 |
| locked | 1 | 1 | 0 (own edge 36 ps early) |
| spe_ps, dj_pp_ps | 6.79, 7.34 | 9.87, 10.71 | 44.87, 45.63 |
| vctrl_v | 0.5189 | 0.4579 | 0.6450 |
| sel margins, ps | 53.8 / 88.9 | 46.3 / 89.7 | 61.0 / 95.5 |
| power_mw | 142.75 | 134.24 | 161.64 |
| vce_max_v, thin_gate_max_v | 1.2943, 1.3792 (xdut.xrx.trig) | 1.2435, 1.3396 (xdut.xrx.trig) | 1.3552, 1.4080 (xdut.xrx.trig) |
| cpu_s | 5507 | 6277 | 7278 |

At tt the whole closed transistor loop locks from a start 31.6 mV above its lock vctrl and holds lock over the last 8 of 28 reference cycles, with a static phase error of 6.8 ps and 7.3 ps peak to peak of period deviation, both inside the specification's 8 and 12 ps. The ring's own edge settles 5.7 ps after the reference. The fit before the settled-event change put the balance of trim 78 at -1.7 ps, and the settled-event fit puts it at +4.2 ps, which is nearer what the run shows. This run started its pump half a cycle after the captured edge and used the separate open-loop run, both since changed in the loop bench. The thin-gate figure is over 1.32 V (listed as ref_rx_thin_gate).

The slow and fast runs used the loop_full bench of commit adf6259: the settled-event fit, the pump and the DAC's release half a cycle after the first edge that follows the capture, and the separate open-loop run. At slow the loop locks and holds, with the ring's own edge 8.8 ps after the reference, so spe_ps (9.9 ps) misses the 8 ps limit and dj_pp_ps (10.7 ps) meets 12 ps. At fast the loop settles just as steadily, but with the ring's own edge 36 ps before the reference, so it fails the lock flag's 20 ps condition. The fit put the balance of trim 77 at fast at -1.1 ps (offset -23.3 ps, step 1.71 ps), so the transistor detector and pump at fast balance about 35 ps away from the fitted pump deck's figure. The cause is not found. Both runs took over 100 CPU minutes.

## Run with the first own fit

One run at tt took its band, codes and lock point from the loop bench's own fit of one band, with the earlier separate open-loop run. It was started on 2026-12-21 at 18:06 (machine clock), on the cells before the fan-out buffers, and was stopped at 19:54 after 100 CPU minutes in its closed transient, before its end, because the buffers and the model's memory had changed the deck and the model since it started. Its open-loop points gave 303.53 ps at 0.6136 V and 299.84 ps at 0.6525 V (Kt 95.1 ps/V) and a lock vctrl of 0.521 V.
