# foydl

foydl is a multiplying delay-locked loop (MDLL) clock IP on IHP SG13G2. It multiplies a clean 200 MHz reference by 12, 14 or 16 and gives the 2.4, 2.8 or 3.2 GHz half-rate clock of a 6.4 Gb/s serial-link transmitter. An HBT CML multiplexer closes a four-stage HBT CML delay line into a ring. For N - 1 cycles the ring runs on its own, and for the N-th edge a select pulse swaps in the reference edge, which clears the phase error that the ring has gathered. A tri-state detector and charge pump compare that reference edge with the ring's own N-th edge and integrate the difference on one capacitor, which sets the delay line's tail current through a V-to-I converter.

Release 0.2 adds the logic (band search, icp from the measured gain, vctrl preset, capture, offset trim, lock detection and the register block, clocked by clk50), the real-number block model around it, the model bench that fits the model to block simulations at each corner, and the loop bench in the specification's two-run form. Its first repairs are in: fan-out buffers take the loads off the ring, each bench fits what it uses in its own folder, the model's ring follows the ring's law and carries the delay line's memory, the pump is fitted on a free vctrl with the deck's edges and a balance that follows vctrl, and the loop bench runs ten transistor cycles from the model's lock point in about a third of the earlier CPU time. The release is not complete. The transistor loop is not in lock in its ten cycles at any corner, its static phase error and jitter are over their limits at tt and slow, the model's answer to a step misses the transistors' by more than 20 %, and the bandwidth misses 8 MHz at slow for N = 12 (see Results). The pump's repair, the reference detector and the layout follow.

## Block diagram

```
 ref_in --[ref_rx]--ref_cmos--+--[div4]-- clk50 --------------------------------------------+--> clk50 (output)
                              |                                                             |
                         [cmos2cml]--ref_cml--+--A [mux] ring --[dline: 4 stages, band bank]--+-- fb (B)
                                              |      ^ sel             | tap2                 |
                                              |  [select_ff]<--tc--[counter /12 /14 /16]<----+
                                              |   ^ tap2  | skipped    ^ load     |tc          |
                                              +--[sample_ff]<---------------------+------------+--> early
                                              |                                   |[cml2cmos]  |
                                              +--[pfd_in]--ref_pfd--[pfd]--fb_pfd--[pfd_in]<---+ (gated by sel)
                                                            skip --^  | up, dn                 |
                                                  [cp + overlap trim]--pump--[cfilt: C, preset DAC, iso]--vctrl--[vtoi]--itail--> dline
                                                                                               +--[driver]--> clk_out
 [bias] (constant gm) gives vbn to every tail, follower and pump reference

 [foydl_logic] on clk50: early, skipped, fcount_clk (tc) in;
               band, nsel, icp, trim, preset, preset_en, iso, inj_en, capture, load, pump_en, standby out;
               registers CTRL, BAND, TRIM, ICP, STATUS, FCOUNT on reg_addr, reg_wdata, reg_write, reg_rdata;
               locked, cal_fail out
```

Four CML buffers (cell `fanout`) sit between the ring and its loads: one on fb for the counter and the driver, one on tap2 for the select flop, and two equal ones on fb and ref_cml for the detector cells and the sampling flop. The blocks, their ports and the levels between them are in [doc/interfaces.md](doc/interfaces.md). Each block is one hand-written SPICE subcircuit in `cells/`.

## Results

Every figure below comes from the schematic (transistor cells with estimated wire loads) or from the block model fitted to schematic runs at the same corner, through `signoff`. Nothing is from an extracted layout. The figures are those of two full `.ci/run` runs on clean clones (a copy of shared/ beside each, an empty HOME, CI=true) on 2026-12-21 (machine clock): commit 94f6322 from 19:54 and commit cfc0fe7 from 20:39, whose only change is a pending row, gave the same figures to the printed digit. The second ended SIGNOFF OPEN (spec 11 of 26 items passed, faults 1 of 2, every failure on the pending list) with 230 tests passed, exit 0 and 1640 s of wall time. The first ended SIGNOFF FAIL, because signoff counts the pump mirror fault as catching nothing while the bandwidth row already fails at slow, and that fault is now on the pending list. The commits after cfc0fe7 change only documents and the reason text of pending rows. Rows that are not met, and every part not built yet, are in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lowest band | at most 2.4 GHz | 1.804 | 1.322 | 2.343 | dline, with the fan-out buffers |
| highest band | at least 3.2 GHz | 4.979 | 3.702 | 6.327 | dline |
| least band overlap | at least 3 % | 4.82 | 3.46 | 6.09 | dline |
| lock at 2.4 GHz, N = 12 | 1 | 1 | 1 | 1 | model, fitted at the corner |
| lock at 2.8 GHz, N = 14 | 1 | 1 | 1 | 1 | model, fitted at the corner |
| closed-loop bandwidth at N = 12, 14, 16 | 8 to 15 MHz | 10.57, 12.02, 9.84 | 7.91 (not met), 8.19, 8.49 | 9.51, 11.22, 12.78 | model, slower mode with the memory |
| cold-start lock, worst of N and a 2 % start either side | at most 10 us | 7.99 | 8.01 | 7.99 | model with the logic |
| lock on transistors at 3.2 GHz | 1 | 0 (not met) | 0 (not met) | 0 (not met) | loop, ten transistor cycles |
| static phase error | at most 8 ps | 15.3 (not met) | 17.0 (not met) | 4.4 | loop, ten transistor cycles |
| deterministic jitter, peak to peak | at most 12 ps | 16.1 (not met) | 17.3 (not met) | 5.2 | loop, ten transistor cycles |
| power, both supplies | at most 160 mW at tt | 152.1 | (143.4) | (172.4) | loop, ten transistor cycles |
| largest HBT Vce, whole run with 2 ns supply ramps | at most 1.4 V | 1.229 | 1.199 | 1.253 | loop, ten transistor cycles |
| model against transistors after a 20 ps step | at most 20 % | 53.9 (not met) | not measured, ring lost after the step | 52.1 (not met) | loop and model |
| logic bench failures | 0 | 0 | | | logic, RTL and model (test parameters) |
| calibration failure flagged | 1 | 1 | | | logic |
| outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| largest thin-gate voltage, whole run | (1.32 V) | 1.328 (a kit nand2 in the PFD) | 1.259 | 1.395 | loop |
| select window margins, before and after | (plan about 55 ps) | 41.0 / 73.4 | 40.7 / 80.4 | 52.4 / 80.1 | loop |
| deck_over_fit, the whole deck's ring period over the fit's | (within 0.5 %) | 0.969 | 0.940 | 0.990 | loop, free-running point |
| memory alpha | | 0.384 (dline), 0.47 (step) | 0.353 (dline), not read | 0.411 (dline), 0.42 (step) | dline; loop from the step |
| k_model, the model's gain per event at the loop's codes | | 0.364 | 0.238 | 0.487 | loop, model |
| vctrl's largest excursion in a cycle, current between events | (1 mV, 10 nA) | 9.1 mV, 77 nA | 16.0 mV, -59 nA | 8.9 mV, 142 nA | loop |
| codes of the model's calibration, N = 16 (band, icp, trim) | | 5, 5, 75 | 1, 7, 74 | 10, 4, 81 | loop, settling run on the model with manual band |

The loop bench fits only the band it locks in (five vctrl points and the ring's law) with the pump, filter and memory decks, runs the model's calibration with that band set by hand, and then one whole-deck run of about 87 ns: 2 ns supply ramps, a free-running point that sets vctrl for the model's predicted error, capture, a skipped edge, one settling event, four measured cycles, a 20 ps reference step and five compared cycles ([Loop bench runs](doc/runs/loop.md)). No corner is in lock in its four measured cycles. The deck settles 9 to 15 ps away from the error that the model predicts, the whole deck's ring runs 1 to 6 % faster than the fit's, which at slow puts the lock vctrl (0.346 V) under the lock flag's window, and the delay line's memory makes the errors alternate by several ps from cycle to cycle. The loop bench prints k_transistor only when the gain fitted to its answer lies inside 0 to 1, and in this run the errors before the step had not settled, so its fitted gains (-0.16 at tt, 0.014 at fast) are not a measurement of the loop. These are the findings of attempt 7 in [Transistor loop: lock, static phase error, jitter and agreement with the model](doc/attempts/loop.md), and the repairs that follow are the pump's (its balance over vctrl and the current into vctrl) and a delay line with less memory.

The model now carries the delay line's memory, and its bandwidth is that of the slower of the loop's two modes ([model: the delay line's memory breaks the single-pole bandwidth](doc/failures/model-memory-bandwidth.md)). The logic's gain target was raised for it, and the bandwidth is met at tt and fast, while at slow the logic picks the largest icp code and N = 12 reads 7.9 MHz ([attempts at the bandwidth](doc/attempts/bandwidth.md), attempt 3).

CPU minutes, as .ci/run prints them, in the second CI run (the first, on a machine busy with development runs, in parentheses): loop 16.4, 16.2 and 17.4 at tt, slow and fast (24.9, 25.5, 28.4), its own fit and model runs about a fifth of each, model 5.2, 11.0 and 5.4 (6.6, 15.2, 8.3), dline 2.3, 4.8 and 3.1 (2.9, 6.2, 3.8), logic 0.4, and the faults' runs 4.1, 9.4 and 4.8 for the pump mirror fault's model benches and 0.3 for the logic fault, 101.0 CPU minutes in all (152.5). The loop bench is inside its aim of 18 minutes a corner in the CI run, with 0.6 minutes to spare at fast, and over it on a busy machine. The model bench (aim 5) and dline at slow (aim 4) are over theirs and listed in `signoff/pending`.

Block benches, schematic, run by `make bench BENCH=... CORNER=...` (signoff runs only the benches that a row names, so CI does not run these):

| Bench | Figure | tt | slow | fast |
|---|---|---|---|---|
| detector | untrimmed offset at trim 64, ps | -14.9 | -1.3 | -21.0 |
| detector | gain near zero error (charge over Icp x error) | 1.02 | 1.06 | 1.01 |
| detector | reset overlap, ps | 482 | 674 | 352 |
| detector | trim step, ps, and reach | 2.00, +-127 | 1.38, -85 / +90 | 1.72, +-109 |
| detector | charge per event at zero error, vctrl 0.40 / 0.55 / 0.70 V, fC | 1.6 / 1.9 / 3.7 | -0.2 / 0.1 / 4.5 | 1.5 / 3.0 / 5.3 |
| translator | pfd_in delay spread over 100 ps to 2.5 ns pulses, ps | under 0.9 | under 0.9 | under 0.9 |
| translator | largest thin-gate voltage, V | 1.212 | 1.151 | 1.271 |
| counter | N at nsel 0, 1, 2 | 12, 14, 16 | 12, 14, 16 | 12, 14, 16 |
| counter | largest Vce, V | 1.218 | 1.209 | 1.218 |
| select | capture: ring edge after the reference, ps | 6.7 | 8.5 | 5.4 |
| select | first injection, window margins with the tap buffer, ps | 57.4 / 68.3 | 50.6 / 62.0 | 62.9 / 61.7 |
| dline | memory alpha, ps of delay per ps of longer low phase | 0.384 | 0.353 | 0.411 |
| dline | CPU time, s (aim 240) | 160 to 182 | 303 to 352 | 180 to 209 |

The fan-out buffers (cells/fanout.spice) take the loads off the ring: fb drives only the multiplexer's B input and two buffer pairs, one for the counter and the driver and one for the detector cells and the sampling flop, whose reference side has an equal buffer, and tap2 drives one buffer for the select flop. The band bench and the model bench's ring deck share the ring of benches/ring_loads.inc, with the bias cell, the buffers and the devices behind them ([no operating point with the cells behind the fan-out buffers](doc/failures/dline-bench-cells-op.md)). The dline figures are from `signoff sim signoff/foydl.toml dline --corner tt,slow,fast` started at 19:01 on 2026-12-21, machine clock, schematic. Its CPU time moves with the machine's load, and the ranges include the runs started at 18:30 and 18:35. The model bench's ring deck (`fit.measure_ring`, scratch run at tt with the dline run's netlist) agrees with the band bench within 0.04 % in bands 0 and 5 at both window ends. The top band reaches 3.702 GHz at slow, just over the 3.7 GHz that the band plan keeps for extraction. The same bench measures alpha, the delay line's memory, by swapping reference edges in up to 10 ps early and late. It stays near 0.38 at tt in bands 4 to 6 over the window (0.387 at band 4 and 0.37 V, 0.380 at band 6 and 0.78 V, through `fit.measure_memory`), because four single-pole stages in a half period each keep about a sixteenth of their last swing, so it was not reduced. The select margins are from `signoff sim signoff/foydl.toml select` started at 18:46, schematic (on the commit before the buffers the same bench gave 59.1 / 69.2 at tt); its skip case sees no skipped injection, as in its run of the commit before the buffers (see signoff/pending).

The detector row is from the run of the final cells at icp code 3 and vctrl 0.55 V. The translator figures are from the run of the final cml2cmos (also at tt -40 C: spread 1.13 ps over 70 ps to 2.5 ns, under 0.9 ps from 100 ps). The counter figures are from their designer's runs before the last cml2cmos change. The failure notes in doc/failures give the history of each block, and the design review with its covering runs, passing or failing, is in [doc/design_review.rst](doc/design_review.rst).

Plots: the bands of the model's ring at each corner, the ring's law with the measured points (doc/plots/tuning_curves.png, model bench development runs of 2026-12-21 from 19:24, schematic fits), and vctrl over the whole closed transistor run of release 0.2 at tt (doc/plots/lock_transient.png, loop_full, schematic; not rerun on the present cells). `make plots` redraws them from the newest runs of model, loop_full and loop under build/signoff, with a plot of the loop bench's ten cycles.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (the logic bench and the model), Yosys with read_slang (the logic's synthesis check), Python 3 with venv, and GNU make. make installs pytest and matplotlib into `build/venv` from `requirements.txt`. `signoff run` judges every locked row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

## Set-up and use

On a fresh machine with the tools above:

```
make test      # the project's own tests
make loop      # the loop bench at tt: fit, model settling run, captured transistor run
```

`make bench BENCH=dline CORNER=slow` runs one bench at one corner, `make logic` runs the logic bench, `make loop-full CORNER=tt` the whole closed transistor run, and `make signoff` runs every check as CI does. CI runs `.ci/run`, which installs what it uses, calls `make test`, runs `signoff run` on each configuration in `signoff/`, prints the CPU minutes of every bench run and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top cell `foydl` |
| benches | ngspice benches and the scripts that measure them |
| rtl | the logic, synthesisable SystemVerilog |
| python/foydl | measurement, fit, model-running and netlist code used by the benches |
| model | real-number SystemVerilog block models and their runners; model/spice holds the behavioural SPICE views used to bring up release 0.1 |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement code with inputs in tests/cases, the logic bench in tests/logic, planted faults in tests/faults |
| doc | interfaces and registers, design review, bring-up record, runs, attempts, failure notes |
