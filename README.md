# foydl

foydl is a multiplying delay-locked loop (MDLL) clock IP on IHP SG13G2. It multiplies a clean 200 MHz reference by 12, 14 or 16 and gives the 2.4, 2.8 or 3.2 GHz half-rate clock of a 6.4 Gb/s serial-link transmitter. An HBT CML multiplexer closes a four-stage HBT CML delay line into a ring. For N - 1 cycles the ring runs on its own, and for the N-th edge a select pulse swaps in the reference edge, which clears the phase error that the ring has gathered. A tri-state detector and charge pump compare that reference edge with the ring's own N-th edge and integrate the difference on one capacitor, which sets the delay line's tail current through a V-to-I converter.

Release 0.1 is the whole loop at transistor level, locking at the typical corner from preset band, trim and icp codes with a phase error. The logic, the model and the layout follow in later releases.

## Block diagram

```
 ref_in --[ref_rx]--ref_cmos--+--[div4]-- clk50
                              |
                         [cmos2cml]--ref_cml--+--A [mux] ring --[dline: 4 stages, band bank]--+-- fb (B)
                                              |      ^ sel             | tap2                  |
                                              |  [select_ff]<--tc--[counter /12 /14 /16]<-----+
                                              |      ^ tap2                                    |
                                              +--[sample_ff]<----------------------------------+--> early
                                              |                                                |
                                              +--[pfd_in]--ref_pfd--[pfd]--fb_pfd--[pfd_in]<---+ (gated by sel)
                                                                      | up, dn                 |
                                                  [cp + overlap trim]--pump--[cfilt: C, preset DAC]--vctrl--[vtoi]--itail--> dline
                                                                                               +--[driver]--> clk_out
 [bias] (constant gm) gives vbn to every tail, follower and pump reference
```

The blocks, their ports and the levels between them are in [doc/interfaces.md](doc/interfaces.md). Each block is one hand-written SPICE subcircuit in `cells/`.

## Results

RESULTS_TABLE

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
