# model bench: pump runs that could not start at the fast corner

At the fast corner every pump run of the model bench found its operating point but then stopped at its first time point, "trouble with xinr.xqbp" (schematic). The operating point itself looked wrong. In the reference's detector cell the gate follower's output sat at 2.54 V and the gate's tail at 1.45 V, and the thermal nodes of `xinr.xqbp` and of the follower showed about 15 K of self-heating. Gear integration stopped the same way.

## Cause

The deck starts its CML inputs at 0 V, because its first version lost the operating point with the detector cells' HBTs on. That turns off the ring's cell completely, since its select input is at 0 V as well. The reference cell's gate is held open by the tie, however, so with its data pair off the open side's transistor (`xqbp`) has no collector current, and the whole 0.8 mA tail flows into its base. The data transistors' base-emitter junctions are reverse biased by about 1.5 V at the same time. At tt and slow the transient gets away from that state, and at fast it does not.

## Fix

The reference pair can now start with both legs at 2.5 V, where its data pair conducts. These are the starts that we tried:

| Reference start (pump deck, fast unless noted, schematic) | Result |
|---|---|
| 0 V, trapezoidal or gear | operating point, then no first time step, every code |
| low and high CML levels | no operating point |
| both legs at the low level (3.165 V) | ran at icp 3, trim 64 and 96; no operating point at icp 7, nor at tt |
| both legs at 2.5 V | ran at every code pair; at tt no operating point |

Because no one start runs everywhere, the fit tries its set-ups in a fixed order and keeps the first in which every code pair runs through: trapezoidal from 0 V, gear from 0 V, trapezoidal with the reference at 2.5 V, gear with the reference at 2.5 V. Every code pair is its own ngspice job from its own operating point, because in a single job the operating point of the second code pair failed after the first had run. At tt the first set-up runs, and the fit is the same as before to the last printed digit (icp 3 at 101.40 uA effective, offset -38.53 ps, trim step +2.635 ps, overlap 477.6 ps). The separate jobs take 75 s of CPU there, with the filter deck, against 92 to 99 s for the single job before.

At fast the third set-up is used:

| Figure (model bench, fast, schematic) | Value |
|---|---|
| icp 3, static and effective | 163.3 uA, 125.8 uA (gain 0.770) |
| icp 7, scaled and measured | 229.9 uA, 239.5 uA |
| offset at trim 64, icp 3 | -35.3 ps |
| trim step | +2.13 ps |
| reset overlap | 347 ps |

The reference's start only sets where the run begins. The inputs reach their CML levels at 2 ns, and the first event comes at 4 ns.
