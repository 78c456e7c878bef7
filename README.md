# foydl

foydl is a multiplying delay-locked loop (MDLL) clock IP on IHP SG13G2. It multiplies a clean 200 MHz reference by 12, 14 or 16 and gives the 2.4, 2.8 or 3.2 GHz half-rate clock of a 6.4 Gb/s serial-link transmitter. An HBT CML multiplexer closes a four-stage HBT CML delay line into a ring. For N - 1 cycles the ring runs on its own, and for the N-th edge a select pulse swaps in the reference edge, which clears the phase error that the ring has gathered. A tri-state detector and charge pump compare that reference edge with the ring's own N-th edge and integrate the difference on one capacitor, which sets the delay line's tail current through a V-to-I converter.

Release 0.2 adds the logic (band search, icp from the measured gain, vctrl preset, capture, offset trim, lock detection and the register block, clocked by clk50), the real-number block model around it, the model bench that fits the model to block simulations at each corner, and the loop bench in the specification's two-run form. Its first repairs are in:
- fan-out buffers take the loads off the ring;
- the delay line's band plates bleed to vss, so the ring's speed no longer depends on how it was powered up;
- each bench fits what it uses in its own folder;
- the model's ring follows the ring's law, its lag behind vctrl and the delay line's memory;
- the pump is fitted on a free vctrl with the deck's edges;
- the loop bench runs ten transistor cycles from the model's lock point, with each HBT's thermal node first brought to the temperature of its own power;
- the icp DAC is geometric, 50 uA times 1.245 to the code;
- a reference detector (ref_det) clears locked and stops the pump and injection within 28 to 51 ns of a lost reference, and the logic returns through the wake path;
- a write of nsel clears locked on the edge that changes the pins;
- the switched tails of the select flop and the counter keep vbn on their gates;
- the detector's reset path and ref_det's delay keep their thin gates under 1.32 V.

The model predicts the transistors' answer to a phase step within 7 % at every corner, and their gain per detector event within 15 %. The whole closed transistor loop locks at every corner.

Release 0.3 begins with one drawn stage of the delay line. The delay line is now four instances of one stage cell (cells/dline_stage.spice), which `layout/dline.py` draws from the kit's PCells with its own wires. It passes the kit's DRC deck and LVS in its own configuration (signoff/dline_stage.toml), and its extraction runs in the band bench's ring in place of the schematic stage. With all four stages extracted the ring keeps 0.905 of its schematic frequency at every corner, 3.388 GHz in the fastest band at slow, so the schematic's fastest band at slow must reach 3.41 GHz once the stage's wiring and the routes between stages are carried as estimates ([Drawn delay-line stage and what extraction costs](doc/runs/stage.md)). Today's ring gives 3.283 GHz with them, about 4 % short, and is resized against that target with the bands that hold over temperature. The band bench now runs at any corner inside the specification's range, where it misses the 3 % band overlap at 125 C and the swing check at the slow process and -40 C.

The release is not complete. The ten transistor cycles of the loop bench are not in lock at any corner, because the loop is still converging through the four measured cycles. The start misses the deck's balance by 1.3 to 3.2 ps, and after pump_en the pump's current between events settles over about five events, so at slow the balance itself moves through them (design review, L1 and M1). Their static phase error reads as met at every corner, but it is read from cycles that have not settled. The whole closed run at fast settles at 8.94 ps with the model's trim, over the 8 ps limit, so the settled figure is listed as not met (spe_settled_fast; L2 and L7). Every static phase error and jitter figure on transistors, in the loop bench and in the whole closed runs, was read at the trim code that the model's calibration chose (75, 72 and 77 at tt, slow and fast), not at the code that the logic's tracking reaches. That code, where the sampling flop's early bit flips, lies lower at tt and slow and at or below the model's code at fast, and no bench has run the loop there. The error at the injected edge is larger there, close to the 8 ps limit at tt (whole-deck runs at N = 16 at trims near those codes, made outside the benches and not recorded in the project), so none of these figures is the specification's static phase error after trim. The pump's charge at zero error still moves with vctrl and a current flows into vctrl between events, because the pump keeps release 0.2's replica amplifier and the 10 kohm from r_mid to dump; two repairs without that resistor were built and not kept ([cp: the balance repairs that were not kept](doc/failures/cp-balance-repair.md)). These rows wait, with the rest of lock on transistors, until every part of the specification exists.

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
 [ref_det] one-shot on ref_cmos --> ref_ok (low 28 to 51 ns after the last reference edge)

 [foydl_logic] on clk50: early, skipped, fcount_clk (tc), ref_ok in;
               band, nsel, icp, trim, preset, preset_en, iso, inj_en, capture, load, pump_en, standby out;
               registers CTRL, BAND, TRIM, ICP, STATUS, FCOUNT on reg_addr, reg_wdata, reg_write, reg_rdata;
               locked, cal_fail out
```

Four CML buffers (cell `fanout`) sit between the ring and its loads: one on fb for the counter and the driver, one on tap2 for the select flop, and two equal ones on fb and ref_cml for the detector cells and the sampling flop. The blocks, their ports and the levels between them are in [doc/interfaces.md](doc/interfaces.md). Each block is one hand-written SPICE subcircuit in `cells/`.

## Results

Every figure below comes from the schematic (transistor cells with estimated wire loads), from the block model fitted to schematic runs at the same corner, or, where the run says extracted, from the drawn delay-line stage extracted with capacitance only, through `signoff`. The figures are those of the full `.ci/run` of commit 4787f90 on a clean clone (a copy of shared/ beside it, an empty HOME, CI=true), started at 04:28 on 2026-12-23 (machine clock). It exited 0 after 1592 s of wall time with 398 tests passed, SIGNOFF OPEN for signoff/foydl.toml (spec 16 of 28 items passed, faults 2 of 2, every failure on the pending list) and SIGNOFF PASS for signoff/dline_stage.toml (drc, lvs, pex and the stage row), in 103.5 CPU minutes. The commits after 4787f90 change only this page, the records in doc and the reason text of project rows in the pending list. Every figure of the loop, model, dline and detector benches equals that of the CI run of commit cb18d1a (2026-12-22 from 22:43), because the cells did not change. Rows that are not met, and every part not built yet, are in `signoff/pending` with their reasons. The whole closed runs (loop_full) are development runs of this release's cells.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lowest band | at most 2.4 GHz | 1.796 | 1.316 | 2.333 | dline, with the plate bleeds |
| highest band | at least 3.2 GHz | 4.994 | 3.741 | 6.341 | dline |
| least band overlap | at least 3 % | 4.83 | 3.34 | 6.15 | dline |
| lock at 2.4 GHz, N = 12 | 1 | 1 | 1 | 1 | model, fitted at the corner |
| lock at 2.8 GHz, N = 14 | 1 | 1 | 1 | 1 | model, fitted at the corner |
| closed-loop bandwidth at N = 12, 14, 16 | 8 to 15 MHz | 11.08, 10.96, 10.40 | 8.95, 8.60, 8.64 | 11.63, 10.34, 9.95 | model, slower mode with the memory and the ring's lag |
| cold-start lock, worst of N and a 2 % start either side | at most 10 us | 9.87 | 7.99 | 8.91 | model with the logic |
| lock on transistors at 3.2 GHz | 1 | 0 (not met) | 0 (not met) | 0 (not met) | loop, ten transistor cycles started in lock |
| static phase error | at most 8 ps | 1.91 | 0.81 | 7.45 | loop, ten transistor cycles, at the model's trim code; the logic's tracking settles lower at tt and slow and at or below it at fast, which was not run |
| deterministic jitter, peak to peak | at most 12 ps | 2.63 | 3.50 | 8.91 | loop, ten transistor cycles, at the model's trim code (as above) |
| power, both supplies | at most 160 mW at tt | 156.8 | (147.8) | (177.9) | loop, ten transistor cycles |
| largest HBT Vce, whole run with 2 ns supply ramps | at most 1.4 V | 1.210 | 1.181 | 1.252 | loop, ten transistor cycles |
| model against transistors after a 20 ps step | at most 20 % | 3.2 | 7.4 | 4.7 | loop and model |
| logic bench failures | 0 | 0 (2 listed misses) | | | logic, RTL and model (test parameters) |
| calibration failure flagged | 1 | 1 | | | logic |
| outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| largest thin-gate voltage, whole run | (1.32 V) | 1.306 (the detector's sel_n) | 1.239 | 1.366 (not met) | loop |
| select window margins, before and after | (plan about 55 ps) | 54.9 / 98.0 | 48.8 / 102.1 | 59.0 / 95.2 | loop |
| deck_over_fit, the whole deck's ring period over the fit's | (within 0.5 %) | 1.0013 | 0.9996 | 1.0034 | loop, free-running point |
| k_transistor and k_model, gain per detector event | (within 20 %) | 0.382, 0.363 | 0.298, 0.303 | 0.487, 0.445 | loop and model, from the answer to the step |
| memory read from the step, transistors and model | | 0.209, 0.215 | 0.207, 0.203 | 0.153, 0.210 | loop and model |
| bandwidth from k_transistor and its memory | (8 to 15 MHz) | 11.1 | 8.5 | 15.7 (not met) | loop |
| vctrl's largest excursion in a cycle, current between events | (1 mV, 10 nA) | 6.4 mV, 75 nA | 5.9 mV, -45 nA | 8.3 mV, 150 nA | loop |
| aimed balance and the balance that the ten cycles show, ps | | -0.44, -2.42 | -4.97, -1.78 | -7.14, -8.48 | loop |
| first injected edge against its aim, ps | | -2.2 | -3.3 | -3.2 | loop |
| one reference pulse missing, charge over one side's in a normal overlap | at most 1 (project row) | 0.78 | 0.72 | 0.95 | detector |
| span of the charge at zero error over vctrl and icp code | at most 1 fC (project row) | 3.96 (not met) | 25.92 (not met) | 3.92 (not met) | detector |
| codes of the model's calibration, N = 16 (band, icp, trim) | | 5, 6, 75 | 1, 7, 72 | 10, 6, 77 | loop, settling run on the model with manual band |
| lock in the whole closed run, last 8 of 28 cycles | (1) | 1 | 1 | 1 | loop_full, development runs of 2026-12-23 from 03:00 (below) |
| static phase error and jitter in the whole closed run | (8 and 12 ps; fast listed as spe_settled_fast) | 0.69, 1.45 | 0.29, 1.30 | 8.94 (not met), 9.59 | loop_full, at the model's trim code (75, 72, 77), not after the logic's trim |
| drawn stage: DRC errors, LVS | 0, match | 0, match | | | stage configuration, extracted (capacitance only) |
| ring with all four stages extracted, fastest band at 0.80 V, GHz | at least 3.2 (project row) | 4.528 | 3.388 | 5.750 | stage, extracted |
| ring frequency extracted over schematic, worse of the fastest and slowest band | | 0.906 | 0.905 | 0.905 | stage |
| stage delay extracted over schematic, fastest band | | 1.118 | 1.120 | 1.116 | stage |

The loop bench fits only the band it locks in (the ring's law from five vctrl points, its lag behind vctrl, and the pump, filter and memory decks), runs the model's calibration with that band set by hand, and then one whole-deck run of about 87 ns that starts in lock, with no capture ([Loop bench runs](doc/runs/loop.md)). The deck powers up over 2 ns with the pump and injection off, the reference running and the ring free, and each HBT's thermal node is kicked to the temperature of its own power before the ring's period is read over 16 cycles. A bench source then holds vctrl at the lock value for the aimed balance, because vctrl drifts with the pump's dump buffer while the pump is off ([loop: vctrl drifts while the pump is off, so the start in lock holds it](doc/failures/loop-start-hold.md)), and the thermal nodes are kicked again at that power. Late in a low phase the bench reads the ring's period over the reference cycle before, corrects the hold, finds the window's ring edge from the select flop's master and tapb, and stretches that one low phase so that the reference edge two cycles later lands on the ring's own edge plus the aimed balance. inj_en rises 2.2 ns before that edge, vctrl is corrected once more from the ring's period just before it, and pump_en releases the hold 2 ns after it. One settling event, four measured cycles, a 20 ps reference step and five compared cycles follow. The aimed balance comes from a pump deck run at the run's codes with steady errors of +4 and -4 ps, and the bench prints it beside the balance that the ten cycles show. The first injection is now a normal one at every corner, but no corner is in lock, because the aimed balance lies 1.3 to 3.2 ps from the deck's own and the loop still moves through the measured cycles, and the static phase error that these cycles show is read before the loop has settled (attempt 9 in [Transistor loop: lock, static phase error, jitter and agreement with the model](doc/attempts/loop.md)). The whole closed runs of `make loop-full`, which capture and give the loop 20 cycles before they judge it, lock at every corner, and at fast their settled static phase error with the model's trim is 8.94 ps ([Whole closed transistor loop](doc/runs/loop_full.md)).

With the ring's lag the model's bandwidth is met at every corner and N ([attempts at the bandwidth](doc/attempts/bandwidth.md), attempt 4), and the pump mirror fault is caught at every corner. The lag also makes acquisition from a start 2 % slow swing vctrl to 0.826 and 0.820 V at N = 14 and 16, over the window's 0.80 V. The detector's reset at the select window's close does not change that, because the pull-in comes through skipped injections, where no window opens. Those two checks of the logic bench are listed misses in `signoff/pending`, and the pump gate of the design review's R9 is still their repair.

CPU minutes, as .ci/run prints them in the run of 4787f90: loop 18.4, 17.9 and 20.7 at tt, slow and fast, model 4.6, 5.2 and 5.4, dline 2.0, 4.5 and 2.5, detector 1.7, 1.7 and 1.9, logic 0.6, the faults' runs 4.4, 5.0 and 5.2 for the pump mirror fault's model benches and 0.5 for the logic fault, and the drawn stage's bench 0.4, 0.4 and 0.5, 103.5 CPU minutes in all, inside the plan's 180 and under 200. The same benches took 91.4 to 96.2 minutes in the two CI runs of 2026-12-22, and the dline bench's old deck and its new command form, run side by side on this machine on 2026-12-23, took 273.6 and 275.3 s at slow, so most of the rise is the machine's ([CPU time of the benches](doc/attempts/cpu.md)). The loop bench at tt and fast (aim 18), the model bench at slow and fast (aim 5), the dline bench at slow (aim 4) and the detector bench (aim 1) are over their aims and listed in `signoff/pending`. The drawn stage's configuration runs beside signoff/foydl.toml, so it adds nothing to the longest chain, the loop bench's fit and transistor cycles. The CI run of 05dc6b5 (2026-12-23 from 17:45 on a clean clone, empty HOME, exit 0, 1856 s, the same cells and figures) took 115.4 CPU minutes: loop 20.7, 20.2 and 24.5, model 4.9, 5.4 and 5.6, dline 2.4, 4.9 and 2.8, detector 2.0, 1.6 and 2.0, logic 0.5, the faults' runs 4.9, 5.2, 5.6 and 0.6, and the stage 0.5, 0.6 and 0.6. Over their aims in that run: the loop bench at every corner (at slow too this time), the model bench at slow and fast, the dline bench at slow (294 s against 240 s) and the detector bench.

Block benches, schematic, run by `make bench BENCH=... CORNER=...` (signoff runs only the benches that a row names, so of these CI runs only the detector bench):

| Bench | Figure | tt | slow | fast |
|---|---|---|---|---|
| detector | untrimmed offset at trim 64, icp code 3, ps | -28.9 | -34.2 | -26.1 |
| detector | gain near zero error (charge over Icp x error), icp code 3 | 0.95 | 0.88 | 0.99 |
| detector | reset overlap, ps | 510.8 | 721.0 | 376.4 |
| detector | one reference pulse missing: its charge over one side's charge in a normal overlap (project row, at most 1) | 0.78 | 0.72 | 0.95 |
| detector | trim step at icp code 3, ps, and reach | 2.36, -150 / +149 | 3.15, -198 / +202 | 1.89, +-120 |
| detector | span of the charge at zero error over vctrl 0.40 to 0.70 V at icp codes 1, 3, 7, fC (project row, aim 1) | 3.96, 2.69, 1.20 | 11.78, 19.22, 25.92 | 0.87, 0.90, 3.92 |
| detector | current between events, icp code 3, first cycles after enable, nA (aim 10) | 70 | 448 | 10 |
| detector | vctrl's excursion in a cycle on 0.64 pF, icp code 3, mV (aim 1) | 12.2 | 12.0 | 13.7 |
| pfd_gates | detector's reset path, largest thin-gate voltage, V | 1.234 | 1.169 | 1.301 |
| cp_gates | pump's switch drivers, largest thin-gate voltage, icp code 6, trim 78, V | 1.308 | 1.244 | 1.366 |
| ref_det | ref_ok falls after the last reference edge, stopped low or high, ns | 35.4 | 43.1 | 28.2 |
| ref_det | ref_ok rises after the first edge, ns | 0.57 | 0.81 | 0.39 |
| ref_det_gates | reference detector's largest thin-gate voltage, V | 1.247 | 1.181 | 1.309 |
| translator | pfd_in delay spread over 100 ps to 2.5 ns pulses, ps | under 0.9 | under 0.9 | under 0.9 |
| translator | largest thin-gate voltage, V | 1.212 | 1.151 | 1.271 |
| counter | N at nsel 0, 1, 2 | 12, 14, 16 | 12, 14, 16 | 12, 14, 16 |
| counter | largest Vce, V | 1.218 | 1.209 | 1.218 |
| select | capture: ring edge after the reference, ps | 6.5 | 8.4 | 5.2 |
| select | first injection, window margins with the tap buffer, ps | 58.7 / 64.3 | 53.0 / 56.3 | 63.7 / 61.2 |
| select | largest Vce over the run, power-up included, V | 1.223 | 1.202 | 1.239 |
| select | vbn's excursion and charge at capture, mV and fC | 2.96, -80.8 | 1.99, -78.4 | 2.05, -73.6 |
| dline | memory alpha, ps of delay per ps of longer low phase | 0.382 | 0.349 | 0.410 |
| dline | CPU time, s (aim 240), CI run of 4787f90 | 121.2 | 272.7 | 149.9 |

The fan-out buffers (cells/fanout.spice) take the loads off the ring: fb drives only the multiplexer's B input and two buffer pairs, one for the counter and the driver and one for the detector cells and the sampling flop, whose reference side has an equal buffer, and tap2 drives one buffer for the select flop. The band bench and the model bench's ring deck share the ring of benches/ring_loads.inc, with the bias cell, the buffers and the devices behind them ([no operating point with the cells behind the fan-out buffers](doc/failures/dline-bench-cells-op.md)). The dline figures are from the CI run above, with the plate bleeds in. The model bench's ring deck (`fit.measure_ring`, scratch run at tt with the dline run's netlist, before the plate bleeds) agreed with the band bench within 0.04 % in bands 0 and 5 at both window ends. The top band reaches 3.741 GHz at slow, just over the 3.7 GHz that the band plan keeps for extraction. The same bench measures alpha, the delay line's memory, by swapping reference edges in up to 10 ps early and late. It stays near 0.38 at tt in bands 4 to 6 over the window (0.387 at band 4 and 0.37 V, 0.380 at band 6 and 0.78 V, through `fit.measure_memory`), because four single-pole stages in a half period each keep about a sixteenth of their last swing, so it was not reduced. The select figures are from `signoff sim signoff/foydl.toml select --corner tt,slow,fast` started at 00:54 on 2026-12-22, on the cells with the plate bleeds, schematic. Its largest Vce is now under 1.4 V at every corner, where a run before the fan-out buffers read 1.79 V at tt and 2.07 V at fast in its first 200 ps; which change brought it down was not examined. Its skip case still sees no skipped injection, because after its vctrl step the reference comes 192, 139 and 250 ps before the window (see signoff/pending).

The band bench also runs at any corner inside the specification's range through `--at`, for example `signoff sim signoff/foydl.toml dline --corner tt --at temp=125` or `--corner fast --at temp=125 --at vdd=1.14 --at vdd33=3.135`. At 125 C some of its transients stop with a time step too small and are run again at half the step ([transients stopped at 125 C](doc/failures/dline-bench-hot-stop.md)). Because the stop stays in the log, which voids a deck bench's run, the bench is a command (benches/dline.py) that runs benches/dline.sp and checks the log itself. A band run whose swing at fb is under the bench's 0.3 V is printed with its frequency and swing and marked short, and the band rows are then left without a value ([short swing at the slow process and -40 C](doc/failures/dline-bench-cold-swing.md)). Over the range the band rows are not all met (signoff/pending, dline_hot_overlap and dline_cold_swing):

| Corner (schematic, commits 2be42fb and fcda165) | lowest band, GHz | highest band, GHz | least overlap, % | alpha | runs retried | CPU s |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.904 | 5.385 | 6.61 | 0.390 | 0 | 137.5 |
| tt, 125 C | 1.631 | 4.450 | 2.67 | 0.374 | 2 | 270.6 |
| ss, -40 C, low supplies, wcs | six runs short | | | 0.361 | 0 | 224.9 |
| ff, 125 C, low supplies, bcs | 1.979 | 5.212 | 2.76 | 0.401 | 5 | 289.2 |

With band and vctrl held the ring at tt runs 17 % slower at 125 C than at -40 C (band 5 at 0.80 V, 3.734 against 3.093 GHz, the same runs), more than one band's span, so no band chosen at one end of the range holds its frequency at the other. The temperature-held bands of release 0.3 start from this figure.

The detector now runs in CI at every corner, as one short run that steps icp code and vctrl, with a reference pulse left out once. Its rows (the reset overlap, the missing pulse and the span) are from `signoff sim signoff/foydl.toml detector --corner tt,slow,fast` on the cells of commit f1a466a (2026-12-22 from 22:23, schematic), where the detector resets a flop left alone when the select window closes ([pfd: lone reset that cut the overlap or came too late](doc/failures/pfd-lone-reset.md)). The span is read on the third event after each step, where the pump's replica has not settled, so the loop bench's figures for the same effects (Results) are the ones that count. The offset, gain, trim step and current-between-events rows are from the long deck of release 0.2 (now `detector_trim`) on the cells of commit 32ba77e (18:10 to 18:16, schematic), which was not rerun with the new reset ([detector bench: one short run for every corner](doc/failures/detector-bench-one-run.md)). The cp_gates and pfd_gates rows are from the runs of 18:02 on the same cells, the ref_det rows from the runs of 15:12 to 15:41 with the RC delay, and the select vbn row from the runs of the source-switched tails ([select_ff and counter: tail gates switched from vbn](doc/failures/select_ff-vbn-gates.md)), all schematic. The translator figures are from the run of the final cml2cmos (also at tt -40 C: spread 1.13 ps over 70 ps to 2.5 ns, under 0.9 ps from 100 ps). The counter figures are from their designer's runs before the last cml2cmos change. The failure notes in doc/failures give the history of each block, and the design review with its covering runs, passing or failing, is in [doc/design_review.rst](doc/design_review.rst).

Plots: the bands of the model's ring at each corner and the ring's law with the measured points (doc/plots/tuning_curves.png, from the model bench's development run of commit 4336120 from 22:48, schematic fits), vctrl over the whole closed transistor run at tt (doc/plots/lock_transient.png, loop_full run of commit d7f17ae from 23:57, schematic), vctrl over the loop bench's ten cycles at tt (doc/plots/phase_step.png, loop bench development run of commit 4336120, schematic), and the drawn delay-line stage (doc/plots/dline_stage_layout.png, drawn by tools/layout_plot.py from the GDS of `make layout` at commit b374e28). `make plots` redraws them from the newest runs of model, loop_full and loop under build/signoff and from build/gds.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (the logic bench and the model), Yosys with read_slang (the logic's synthesis check), Python 3 with venv, KLayout's Python module (`klayout.db`, in `$PYTHON_EXE`, by default /opt/eda/bin/python3) for the layout script, and GNU make. make installs pytest and matplotlib into `build/venv` from `requirements.txt`. `signoff run` judges every locked row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

## Set-up and use

On a fresh machine with the tools above:

```
make test      # the project's own tests
make loop      # the loop bench at tt: fit, model settling run, captured transistor run
```

`make layout` draws the delay-line stage into build/gds (never committed), `make bench BENCH=dline CORNER=slow` runs one bench at one corner, `signoff sim signoff/foydl.toml dline --corner tt --at temp=125` runs it at another point of the specification's range, `make logic` runs the logic bench, `make loop-full CORNER=tt` the whole closed transistor run, and `make signoff` runs every check as CI does. CI runs `.ci/run`, which installs what it uses, calls `make test` and `make layout`, starts `signoff run` on every configuration in `signoff/` together (signoff/foydl.toml and the drawn stage's signoff/dline_stage.toml), prints the CPU minutes of every bench run with their sum and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top cell `foydl` |
| layout | the KLayout Python script that draws the delay line's stage from the kit's PCells |
| benches | ngspice benches and the scripts that measure them |
| rtl | the logic, synthesisable SystemVerilog |
| python/foydl | measurement, fit, model-running and netlist code used by the benches |
| model | real-number SystemVerilog block models and their runners; model/spice holds the behavioural SPICE views used to bring up release 0.1 |
| signoff | the configurations (the whole IP, and the drawn stage), the locked limits and the pending list |
| tools | CI's CPU table and the datasheet plots |
| tests | tests of the measurement code with inputs in tests/cases, the logic bench in tests/logic, planted faults in tests/faults |
| doc | interfaces and registers, design review, bring-up record, runs, attempts, failure notes |
