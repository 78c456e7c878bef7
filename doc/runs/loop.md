# Loop bench runs

The loop bench (`benches/loop.py`, signoff bench `loop`) runs in the specification's two-run form, and it fits what it uses in its own folder. A binary search over the ring deck at vctrl 0.575 V finds the band that runs nearest 3.2 GHz at the window's centre, in four or five short runs. That band is measured at five vctrl points, the V-to-I's tail current is swept from 0.30 to 0.85 V, and the band's period is fitted to the ring's law, a fixed delay plus a charge over the tail current. The filter and pump decks follow as in the model bench. The model, fitted to those blocks, then runs the logic's cold start with the band set by hand (manual band in CTRL, so no band search), which gives the icp, trim and preset codes, and a model run from there gives the lock vctrl and the injected edge's own error at lock.

One run of the whole transistor deck does the rest, and it starts in lock, with no capture. Both supplies ramp over 2 ns, the pump and injection are off, the reference runs from the start, and the preset DAC holds the model's code while the ring runs free and the counter counts (load falls at 6.4 ns and stays low). Each HBT's thermal node is kicked to the temperature of its own power at 11.4 ns. From 12 ns the ring's period over 16 cycles gives the ratio of the deck's ring to the fitted one (printed as deck_over_fit), and the fitted curve scaled by that ratio gives the lock vctrl, the vctrl at which the free ring puts its 16th edge at the aimed error (plus alpha times that error, for the delay line's memory). From 17.46 ns a 100 ohm bench source holds vctrl there, the DAC lets go, and the thermal nodes are kicked again at the power of the held vctrl. Late in the low phase that ends at 25.5 ns the run reads the ring's period over the 16 cycles before and moves the hold by its error (early_charge_mv), carries the window's ring edge (found from the select flop's master latch and tapb) to the last ring edge, predicts the ring's own edge two reference cycles on with the fitted lag, and stretches that low phase by 0 to 5 ns, so that the reference edge two cycles later reaches the multiplexer at that edge plus the aimed balance. inj_en rises 2.2 ns before that first injected edge. 0.6 ns after it the run reads the ring's period over the cycle before it and moves the hold once more (fine_charge_mv), and pump_en releases the hold 2 ns after the edge. The next edge is the settling event, the four cycles after it are measured, and the reference then steps by 20 ps for five compared cycles. Count, static phase error, jitter and lock are judged on the four, and the model's answer to the same step is compared on the five. The run prints where the first injected edge fell against its aim (placement_error_ps), the select pulses of the first two injections and the state of the detector flops before the first event.

The aimed balance is the own error of zero charge of one pump deck run at the run's icp and trim codes and the model's lock vctrl, with four events at +4 ps and then four at -4 ps. After each event the pump's dump buffer recovers over several ns and pulls vctrl with it, so an event's charge depends on the error before it. The last two events of each block therefore carry the charge that a steady error leaves, with what flows into vctrl between events. The run's balance, fitted to its own errors, is printed beside it (balance_transistor_ps).

The whole closed run of `make loop-full` keeps the captured run: the DAC lets go, a bench charge moves vctrl to 15 mV above the lock vctrl, the ring is captured and 28 cycles follow.

The ten own errors from the settling event on are fitted with the loop's recursion, each error (1 - K - alpha) times the one before plus alpha times the one before that plus K times the balance, with the step as a known input (`measure.sequence_gain`). That gives the transistors' balance, and the fitted loop run on without the step is taken off the errors after it, so the start that has not settled leaves the answer to the step. The model runs the same cycles at its own lock vctrl, once with the step at the same cycle and once without, and the difference is its answer. Both answers are then read alike for the gain per detector event and the memory (`measure.step_gain`: the first error after the step is -(K + alpha) times it), which give k_transistor, k_model, alpha and the bandwidth of the slower mode. vctrl's largest peak-to-peak inside a measured cycle, and its slope from 2.5 to 4.8 ns after each reference edge, show what the pump does to the control node between and during events.

The arithmetic of the free-running point, the corrections and the reference's delay runs inside ngspice, between pauses of the transient (stop, alter, resume), because it must act within the run. The bench repeats the lock vctrl and the delay in Python from the values that the run prints, and stops with an error when they disagree by more than 0.1 mV or 1 ps.

## Solver check

KLU and ngspice's default sparse solver were compared once on the open-loop deck (release 0.1 cells behind the release 0.2 port list, tt, schematic, 30 ns at a 1.5 ps step). The ring's edges at the multiplexer's B input agreed within 1e-5 ps over all 65 edges, and vctrl within 1e-7 mV. The KLU run took 9.6 minutes and the sparse run 11.7 minutes on the same machine, so the benches use KLU in every transient.

## Development runs of the earlier bench

The bench of release 0.2 powered the deck up with 10 ns ramps, steered vctrl from two open-loop points from 36 ns on and let the loop settle for eight detector events, 161 ns in all. Runs on the schematic on 2026-12-21 (machine clock). Each changed the bench after it.

| Figure | tt, separate open-loop run | tt, first steered run | slow, first steered run | fast, first steered run |
|---|---|---|---|---|
| fit | before the settled-event change | settled events | settled events | settled events |
| band, icp, trim | 4, 5, 78 | 4, 5, 75 | 0, 6, 76 | 9, 3, 77 |
| open-loop points | 303.54 ps at 0.6132 V, 299.78 ps at 0.6529 V | 303.54 ps at 0.6132 V, 312.81 ps at 0.5190 V | 293.64 ps at 0.6872 V, 312.21 ps at 0.4566 V | 309.41 ps at 0.6478 V, 309.69 ps at 0.6425 V |
| vctrl_lock_v | 0.5197 (straight line) | 0.5231 | 0.4541 | 0.6177 |
| start_offset_mv | +19.8 | +6.2 | not read | not read |
| own errors before the step, ps | -5.0, -27.9, -14.3, -6.5 | +30.9, -38.6, -18.8, -12.7 | not read | not read |
| locked, spe_ps, dj_pp_ps | 0, 15.9, 34.6 | 0, 9.7, 47.1 | | |
| step_error_pct | 103.4 | 35.0 | | |
| cpu_s | 3450 | | | |

The first run started the pump at 58 ns, after match had settled, and corrected the right way from the start, which confirms the cause in "loop: pump enabled before its replica loop had woken". It started 20 mV high because its open-loop points lay 90 mV above lock and a straight line through them missed the curvature. The steered runs started within a few mV. Their figures after the run were read again from their waveforms, because the bench took the run's own pauses for failures and stopped; at slow the last reference edge also fell after the end of the run. At fast the DAC had not settled 8 ns after its step (the two points lie 5 mV apart for a 5-code step), which the second point's ratio absorbs. Both tt runs show a first cycle after capture that ends about 30 ps late ("loop: first cycle after capture, and the DAC's release glitch"), and the bench now skips it.

## Measured window and time step of the earlier bench

Runs on the schematic on 2026-12-21 (machine clock). The first four measured from the fifth edge after capture at a 1.5 ps step (commit 595c623 with that change, from 09:01), and the last three from the tenth at a 2.0 ps step with the receiver of "ref_rx: thin gates above 1.32 V on the reference's edges" (from 10:02). Own errors are those of every cycle from the pump's start, and the measured cycles are in bold.

| Run | Own errors, ps | locked | spe_ps | dj_pp_ps | step_error_pct | cpu_s |
|---|---|---|---|---|---|---|
| tt, fifth edge, 1.5 ps | -17.7, +7.7, -1.6, **+0.4, -1.8, -2.2, -3.0** | 0 | 1.455 | 3.798 | 27.4 | 3477 |
| tt, fifth edge, 2.0 ps | -17.7, +7.7, -1.8, **+0.3, -1.9, -2.3, -3.1** | 0 | 1.569 | 3.904 | 27.3 | 2773 |
| slow, fifth edge, 1.5 ps | -4.3, +16.0, +7.5, **+10.5, +9.3, +9.8, +9.6** | 1 | 11.244 | 11.789 | 22.0 | 3410 |
| fast, fifth edge, 1.5 ps | -36.6, +7.7, -8.7, **-9.5, -14.7, -17.6, -20.5** | 0 | 19.329 | 26.488 | 72.0 | 4119 |
| tt, tenth edge, 2.0 ps | -17.7, +7.8, -1.7, +0.4, -1.8, -2.3, -3.1, -3.6, **-4.1, -4.5, -4.8, -5.0** | 0 | 5.007 | 6.301 | 19.1 | 3446 |
| slow, tenth edge, 2.0 ps | -3.5, +15.5, +7.2, +10.1, +9.0, +9.5, +9.3, +9.3, **+9.3, +9.3, +9.3, +9.2** | 1 | 10.698 | 11.288 | 20.3 | 3376 |
| fast, tenth edge, 2.0 ps | -36.2, +7.7, -8.8, -9.6, -14.8, -17.7, -20.6, -23.0, **-25.1, -26.9, -28.3, -29.6** | 0 | 34.372 | 37.684 | 34.7 | 4506 |
| tt, sixteenth edge, 2.0 ps (from 11:22) | ... -5.0, -5.3, -5.4, **-5.6, -5.7, -5.8, -5.9** | 1 | 6.446 | 7.356 | 21.0 | 3675 |

The two tt runs at the fifth edge differ only in the time step. From the pump's start on, their own errors agree within 0.15 ps and vctrl within 0.4 mV, and the 2.0 ps run took 20 % less CPU time, so the bench now steps at 2.0 ps. This is the whole deck of release 0.2, at tt; the same comparison was not run at slow or fast. The cpu_s of the tenth-edge runs includes a new fit, because the receiver had changed.

At slow the loop settles within two events and stays there. At tt it moves toward its own balance by about 0.6 ps a cycle at first and 0.3 ps a cycle in the measured cycles, so the halves check fails (0.78 ps against 0.5). At fast it runs toward the 36 ps early edge at which the whole closed run settled. Measured from the sixteenth edge, the tt loop passes every lock check; that run used the fit already made, and its own errors before the tenth event are those of the tenth-edge run.

## Results

The CI run's figures are in the README's results table.

## Runs started at the model's lock

The development runs of this bench, with and without the fan-out buffers, are recorded as attempt 7 in "Transistor loop: lock, static phase error, jitter and agreement with the model". The CI run's figures are in the README's results table.
