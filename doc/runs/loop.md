# Loop bench runs

The loop bench (`benches/loop.py`, signoff bench `loop`) runs in the specification's two-run form. The model, fitted to the block benches at the corner it runs, settles the loop from a cold start and gives the band, icp and trim codes. A short open-loop run of the whole transistor deck at that band then finds the vctrl for 3.2 GHz, and ten reference cycles on the whole transistor deck, captured in lock, show the count, the static phase error and the jitter on four cycles and the response to a 20 ps reference step on the five after it. Each figure the bench prints follows a comment line that names the run it came from.

## Solver check

KLU and ngspice's default sparse solver were compared once on the open-loop deck (release 0.1 cells behind the release 0.2 port list, tt, schematic, 30 ns at a 1.5 ps step). The ring's edges at the multiplexer's B input agreed within 1e-5 ps over all 65 edges, and vctrl within 1e-7 mV. The KLU run took 9.6 minutes and the sparse run 11.7 minutes on the same machine, so the benches use KLU in every transient.

## Results

The runs below are `signoff sim build/scratch/loop.toml loop_scratch` on the schematic, started at 00:10 (tt) and 00:16 (slow, fast, from a copy of the work tree taken then) on 2026-12-21, machine clock.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| settling_locked, band, icp, trim, preset | 1, 4, 2, 78, 41 | fit failed | fit failed | settling run on the model |
| ring period, open loop | 303.60 ps at 0.6218 V, 299.51 ps at 0.6537 V | | | open-loop transistor run |
| kt_ps_per_v | -128.16 | | | open-loop transistor run |
| model_vctrl_v, vctrl_lock_v | 0.6436, 0.5531 | | | fitted ring, open-loop transistor run |
| start_offset_mv | +19.22 | | | ten-cycle transistor run |
| counts, injections | 16 in each of 4 cycles, 1 in each | | | ten-cycle transistor run |
| own_errors_ps | -12.35, -104.73, -128.90, -148.75 | | | ten-cycle transistor run |
| locked | 0 | | | ten-cycle transistor run |
| spe_ps, dj_pp_ps | 109.0, 165.3 | | | ten-cycle transistor run |
| sel margins | 54.61 / 95.65 ps | | | ten-cycle transistor run |
| power_mw | 142.90 | | | ten-cycle transistor run |
| vce_max_v, thin_gate_max_v | 1.2943, 1.3792 | | | both transistor runs, whole runs |
| step_error_pct | not measured | | | ten-cycle run and model |
| cpu_s | 3000 | | | whole bench |

At tt the capture works and every cycle has 16 edges and one injection, but the loop is not in lock. vctrl started 19 mV above the value the open-loop run asked for, and then rose further while the ring's own edge came earlier every cycle (-12 to -149 ps), so the pump corrected in the wrong direction or the detector did not see the right events. The cause is not found. At slow the fit stopped in its pump run ("no whole up pulse near 9.00 ns"), and at fast in its ring runs (band 10), so neither reached the transistor runs. The fitted ring at tt runs about 3 % slower than the whole deck at the same vctrl, which is why the lock vctrl lies 90 mV under the model's.
