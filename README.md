# foydl

foydl is a multiplying delay-locked loop (MDLL) clock IP on IHP SG13G2. It multiplies a clean 200 MHz reference by 12, 14 or 16 and gives the 2.4, 2.8 or 3.2 GHz half-rate clock of a 6.4 Gb/s serial-link transmitter. An HBT CML multiplexer closes a four-stage HBT CML delay line into a ring. For N - 1 cycles the ring runs on its own, and for the N-th edge a select pulse swaps in the reference edge, which clears the phase error that the ring has gathered. A tri-state detector and charge pump compare that reference edge with the ring's own N-th edge and integrate the difference on one capacitor, which sets the delay line's tail current through a V-to-I converter.

Release 0.1 is the whole loop at transistor level, locking at the typical corner from preset band, trim and icp codes with a phase error. The logic, the model and the layout follow in later releases.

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

Every figure below comes from the schematic (transistor cells with estimated wire loads) through `signoff sim`. Nothing is from an extracted layout or from the model yet. The loop runs are `loop` at each corner (`benches/loop.py`) and the band figures are `dline` (`benches/dline.sp` with `benches/dline_post.py`). Rows that are not met, and every part not built yet, are in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lock on transistors at 3.2 GHz | 1 | 1 | 1 | 1 | loop, schematic |
| static phase error | at most 8 ps | 61.4 | 236.2 | 115.3 | loop, schematic (not met) |
| deterministic jitter, peak to peak | at most 12 ps | 62.4 | 237.5 | 116.7 | loop, schematic (not met) |
| power, both supplies | at most 160 mW at tt | 121.1 | 115.6 | 136.0 | loop, schematic |
| largest HBT Vce after power-up | at most 1.4 V | 1.221 | 1.199 | 1.279 | loop, schematic |
| select window margins, before and after | (plan about 55 ps) | 56.8 / 98.9 | 48.8 / 101.6 | 60.1 / 97.7 | loop, schematic |
| serializer load's tail voltage | (at least 0.4 V) | 1.49 | 1.45 | 1.56 | loop, schematic |
| lowest band | at most 2.4 GHz | 1.722 | 1.287 | 2.233 | dline, schematic |
| highest band | at least 3.2 GHz | 4.427 | 3.319 | 5.666 | dline, schematic |
| least band overlap | at least 3 % | 6.14 | 5.81 | 7.08 | dline, schematic |
| Kt of the band used for lock | (plan 85 ps/V) | 100.9 ps/V (band 4) | 92.2 ps/V (band 0) | 104.5 ps/V (band 8) | dline, schematic |

The loop bench starts each corner from a cold power-up with preset band, icp and trim codes, vctrl about 15 mV above its lock value and the reference 25 ps after the ring edge that the first injection replaces. It settles for 20 reference cycles and measures the last 8. The preset codes are in `benches/loop.py`. The loop run's CPU time at tt was 43 minutes (2595 s; 2482 s at slow, 2959 s at fast) (three ngspice runs: two short open-loop and start runs, then the closed loop). That is over the 30 minutes a corner that the specification allows before a loop run must be split into a behavioural settling run and ten cycles on transistors. That split is not built yet and stands in the pending list.

Plots from these runs: the bands at each corner (doc/plots/tuning_curves.png) and vctrl over the loop run at tt (doc/plots/lock_transient.png), both schematic, made by `make plots` from the last `signoff sim` runs.

Block benches (`select`, `counter`, `detector`, `translator`, `bias`, `refpath`, `driver`) print each block's own figures, for example `make bench BENCH=translator CORNER=slow`. `signoff run` runs only the benches that its rows name (`dline` and `loop`), so CI does not run the block benches. Their first results are in the bring-up record ([doc/bringup.md](doc/bringup.md)), and the design review with its covering runs is in [doc/design_review.rst](doc/design_review.rst).

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, and GNU make. `signoff run` judges every locked row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

## Set-up and use

On a fresh machine with the tools above:

```
make test      # the project's own tests
make loop      # the closed loop at tt on transistors
```

`make bench BENCH=dline CORNER=slow` runs one bench at one corner, and `make signoff` runs every check as CI does. CI runs `.ci/run`, which installs what it uses, calls `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top cell `foydl` |
| benches | ngspice benches and the scripts that measure them |
| python/foydl | measurement and netlist code used by the benches |
| model/spice | behavioural views of the blocks, used only to bring up the loop |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement code, with inputs in tests/cases |
| doc | interfaces, design review, bring-up record, failure notes |
