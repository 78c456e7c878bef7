# foydl

foydl is a multiplying delay-locked loop (MDLL) clock IP on IHP SG13G2. It multiplies a clean 200 MHz reference by 12, 14 or 16 and gives the 2.4, 2.8 or 3.2 GHz half-rate clock of a 6.4 Gb/s serial-link transmitter. An HBT CML multiplexer closes a four-stage HBT CML delay line into a ring. For N - 1 cycles the ring runs on its own, and for the N-th edge a select pulse swaps in the reference edge, which clears the phase error that the ring has gathered. A tri-state detector and charge pump compare that reference edge with the ring's own N-th edge and integrate the difference on one capacitor, which sets the delay line's tail current through a V-to-I converter.

Release 0.2 adds the logic (band search, icp from the measured gain, vctrl preset, capture, offset trim, lock detection and the register block, clocked by clk50), the real-number block model around it, the model bench that fits the model to block simulations at each corner, and the loop bench in the specification's two-run form. The pump and the detector's input cells were rebuilt after the review of release 0.1. The model's rows are met at every corner, and the whole closed transistor loop locks at tt with a static phase error of 6.8 ps. The release is not complete: the loop bench's captured transistor run is in lock at slow only, and its static phase error is over the limit at slow and fast (see Results). The layout follows in release 0.3.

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

The blocks, their ports and the levels between them are in [doc/interfaces.md](doc/interfaces.md). Each block is one hand-written SPICE subcircuit in `cells/`.

## Results

Every figure below comes from the schematic (transistor cells with estimated wire loads) or from the block model fitted to schematic runs at the same corner, through `signoff`. Nothing is from an extracted layout. The figures are those of a full `.ci/run`, on a clean clone (a copy of shared/ beside it, an empty HOME, CI=true), of commit a35febb, except where another run is named. It ended SIGNOFF OPEN (12 of 26 spec rows met, every failure on the pending list) with 182 tests passed and exit 0. The commit after it changes only documents and the reason text of pending rows. The loop bench's figures were first read from development runs of the same code on 2026-12-21 ([Loop bench runs](doc/runs/loop.md), Measured window and time step), and the CI run repeats them. Rows that are not met, and every part not built yet, are in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lowest band | at most 2.4 GHz | 1.804 | 1.322 | 2.343 | dline with the fan-out buffers, schematic, development runs of 2026-12-21 (see below) |
| highest band | at least 3.2 GHz | 4.979 | 3.702 | 6.327 | dline with the fan-out buffers, schematic, development runs of 2026-12-21 |
| least band overlap | at least 3 % | 4.82 | 3.46 | 6.09 | dline with the fan-out buffers, schematic, development runs of 2026-12-21 |
| lock at 2.4 GHz, N = 12 | 1 | 1 | 1 | 1 | model, fitted at the corner |
| lock at 2.8 GHz, N = 14 | 1 | 1 | 1 | 1 | model, fitted at the corner |
| closed-loop bandwidth at N = 12, 14, 16 | 8 to 15 MHz | 8.70, 10.53, 8.54 | 9.41, 9.08, 8.38 | 11.51, 9.43, 10.04 | model, fitted at the corner |
| cold-start lock, worst of N and a 2 % start either side | at most 10 us | 7.99 | 7.99 | 7.99 | model with the logic, fitted at the corner |
| lock on transistors at 3.2 GHz | 1 | 0 (not met) | 1 | 0 (not met) | loop, captured transistor run, schematic |
| static phase error | at most 8 ps | 5.0, not in lock | 10.7 (not met) | 34.4 (not met) | loop, captured transistor run, schematic |
| deterministic jitter, peak to peak | at most 12 ps | 6.3, not in lock | 11.3 | 37.7 (not met) | loop, captured transistor run, schematic |
| power, both supplies | at most 160 mW at tt | 142.4 | (134.2) | (161.6) | loop, captured transistor run, schematic |
| largest HBT Vce, whole run with 10 ns supply ramps | at most 1.4 V | 1.294 | 1.244 | 1.355 | loop, captured transistor run, schematic |
| model against transistors after a 20 ps step | at most 20 % | 19.1 | 20.3 (not met) | 34.7 (not met) | loop, captured transistor run and model |
| logic bench failures | 0 | 0 | | | logic, RTL and model (test parameters) |
| calibration failure flagged | 1 | 1 | | | logic |
| outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| largest thin-gate voltage, whole run | (1.32 V) | 1.333 (a kit nand2 in the PFD) | 1.280 | 1.390 | loop, captured transistor run, schematic |
| select window margins, before and after | (plan about 55 ps) | 57.7 / 95.6 | 45.9 / 89.1 | 61.1 / 94.7 | loop, captured transistor run, schematic |
| codes from the model's calibration, N = 16 (band, icp, trim) | | 4, 2, 76 | 0, 3, 76 | 9, 1, 77 | loop, settling run on the model |
| lock vctrl found by the steered open-loop points, V | | 0.5206 | 0.4560 | 0.6181 | loop, captured transistor run |

The whole closed transistor loop, run from preset codes with a phase error and 28 reference cycles long, locks at tt with a static phase error of 6.79 ps and 7.34 ps of deterministic jitter (`make loop-full CORNER=tt`, development run started at 03:30 on 2026-12-21, machine clock, with the earlier reference receiver, a 1.5 ps step, the earlier pump fit from its first detector event and a separate open-loop run; [Whole closed transistor loop](doc/runs/loop_full.md)). The same run at slow, with the settled-event fit, locks with 9.87 ps (over the 8 ps limit) and 10.71 ps, and at fast it settles with the ring's own edge 36 ps early and reads locked = 0.

In the loop bench's captured run the steered open-loop points start vctrl within 1.3 mV (tt), 0.1 mV (slow) and 5.6 mV (fast) of the ring's edge on the reference. The loop then runs eight detector events before the four measured cycles. At slow it settles within two and is in lock with the ring's own edge 9.3 ps late. At tt it still drifts toward its own balance by about 0.3 ps a cycle, which fails the lock flag's halves check, and at fast it runs toward an edge about 36 ps early. A development run at tt that measures from the sixteenth edge instead of the tenth passed every lock check, with 6.4 ps of static phase error and 7.4 ps of jitter (attempt 6); CI does not run it yet. The static error at slow and fast comes from the model's fit, which measures the detector's balance at 0.575 V and icp code 3, away from where the deck locks ([model: detector balance fitted away from the loop's vctrl](doc/failures/fit-pump-vctrl.md)). How the bench works, and the runs behind each change, are in [Loop bench runs](doc/runs/loop.md), and the attempts at the loop's rows in [Transistor loop: lock, static phase error, jitter and agreement with the model](doc/attempts/loop.md). In the CI run of commit a35febb the loop bench took 52, 59 and 71 CPU minutes at tt, slow and fast (the tt run took the model bench's fit at slow and fast it made its own), the model bench 8, 0.1 and 0.2, dline 8, 7 and 11, the logic bench under 1, and the pump mirror fault's model runs 21. In all CI took 239 CPU minutes and 81 minutes of wall time, over the 200 CPU minutes that it may use. CI prints every bench run's CPU minutes.

The bandwidth row took two attempts ([attempts at the bandwidth](doc/attempts/bandwidth.md)): the pump fit read its first, unsettled detector event, and the logic's icp weights and gain target were set again from the fit of settled events.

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

Plots: the bands at each corner (doc/plots/tuning_curves.png, dline, schematic) and vctrl over the whole closed transistor run at tt named above (doc/plots/lock_transient.png, loop_full, schematic). `make plots` redraws them, and a plot of the loop bench's captured run, from the newest runs of dline, loop_full and loop under build/signoff.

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
