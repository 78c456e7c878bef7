# Closed-loop bandwidth over corners (bandwidth)

The limit is 8 to 15 MHz at every corner and every N, on the block model fitted at the corner, with the codes that the logic's calibration chose.

## Attempt 1

The fit ran at every corner for the first time (model bench, schematic fits, development runs of 2026-12-21, machine clock). With the logic's gain target of 2417 (g = 0.295 from the end counts) the bandwidth was:

| Corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 9.73 (icp 4) | 11.94 (icp 4) | 11.57 (icp 5) |
| slow | 10.65 (icp 5) | 12.02 (icp 6) | 11.00 (icp 6) |
| fast | 16.10 (icp 3) | 13.01 (icp 3) | 14.00 (icp 3) |

The logic picks icp from the span of the end counts, which measures the ring's tuning gain, and from fixed weights that hold the pump's effective current over the filter capacitance at tt. At fast that ratio is about 1.3 times its tt value (effective current at icp 3 of 125.8 against 101.4 uA, capacitance 661 against 705 fF), and the end counts cannot see it.

We reran the model's cold start and bandwidth on the same three fits with the gain target lowered (a copy of the RTL, model view):

| Target | tt, N = 12 / 14 / 16 | slow | fast |
|---|---|---|---|
| 2417 | 9.73 / 11.94 / 11.57 | 10.65 / 12.02 / 11.00 | 16.10 / 13.01 / 14.00 |
| 2200 | 9.73 / 11.94 / 9.53 | 10.65 / 12.02 / 11.00 | 16.10 / 13.01 / 14.00 |
| 2170 | 9.73 / 9.52 / 9.53 | 10.65 / 10.27 / 9.45 | 16.10 / 13.01 / 14.00 |
| 2080 to 2140 | 9.73 / 9.52 / 9.53 | 8.83 / 10.27 / 9.45 | 16.10 / 13.01 / 10.64 |
| 2050 | 7.92 / 9.52 / 9.53 | 8.83 / 10.27 / 9.45 | 12.18 / 10.04 / 10.64 |

No single target serves. At N = 12 the tt span is 18 counts and the fast span 22, so tt leaves icp 4 for icp 3 at a target near 2061 and fast leaves icp 3 for icp 2 near 2057. Between them the steps of the icp weights (1.34 from code 2 to 3, 1.25 from 3 to 4) and the 1.3 of the pump over corners add up to more than the 1.875 that the window allows. We kept the target at 2417.

Next: make the pump's current over the filter capacitance hold over corners, by deriving the pump's reference from the same bias as the delay line's tail current, so that Icp over I_tail holds and the end counts see the corner. This is planned with the temperature work of the next release. A finer icp step at the low codes would also give room.

## Attempt 2

The pump fit was wrong. Its first detector event came before the bias had recovered from the inputs' start, and read 1.3 fC too much (doc/failures/model-pump-gain.md). The fit from settled events reads the effective current 1.34 times higher at every code and corner, and the logic's weights, which hold that current at tt, were 1.34 times too low. With the weights recomputed from the new tt fit and the old target, the model bench gave 14.2 / 17.5 / 17.1 MHz at tt (N = 12, 14, 16), because the same icp codes now carried the higher current.

With the weights recomputed ({54, 83, 111, 140, 168, 196, 225, 254} for codes 0 to 7), we reran the model's cold start and bandwidth on the three new fits over a range of targets (a copy of the RTL, model view). Every target from about 2010 to 2140 keeps every corner and N inside the window, and 2080 lies in the middle:

| Corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 8.70 (icp 2) | 10.53 (icp 2) | 8.54 (icp 2) |
| slow | 9.41 (icp 3) | 9.08 (icp 3) | 8.38 (icp 3) |
| fast | 11.51 (icp 1) | 9.43 (icp 1) | 10.04 (icp 1) |

The sequencer now uses those weights and a target of 2080 (g = 0.254 from the end counts). The margin at the low end is 0.4 MHz at slow, N = 16, and the corner spread of the pump's current over the capacitance still takes most of the window, so the change planned in attempt 1 remains worth making.

## Attempt 3

The pump is now fitted on a free vctrl with the deck's edges, which lowered the effective current by 7 to 13 %, and the model carries the delay line's memory, fitted at each corner on the memory deck ("model: the delay line's memory breaks the single-pole bandwidth"). With memory the answer to a step has two modes, and the bandwidth is now that of the slower one, fitted with the gain and the memory from the errors after the step. The icp weights follow the free-vctrl fit at tt, and the gain target was raised to 3277 (0.40 from the end counts) so that the slower mode sits near 10 MHz at tt. Model bench, development runs of 2026-12-21 from 19:24 (machine clock), schematic fits:

| Corner | N = 12 | N = 14 | N = 16 | K, alpha at N = 16 |
|---|---|---|---|---|
| tt | 10.57 (icp 5) | 12.02 (icp 6) | 9.84 (icp 5) | 0.387, 0.335 |
| slow | 7.91 (icp 7) | 8.19 (icp 7) | 8.49 (icp 7) | 0.326, 0.302 |
| fast | 9.51 (icp 3) | 11.22 (icp 4) | 12.78 (icp 5) | 0.509, 0.361 |

The slow corner runs out of pump current: the logic picks icp code 7 at every N, and N = 12 reads 7.9 MHz, under the limit. The row stays unmet at slow. A pump that reaches further (the geometric icp DAC of the design review's G1) or a delay line with less memory (G11) would bring it back.

## Attempt 4

The model's ring now follows vctrl through the lag that the model bench fits on a ring deck of its own (about 2.1 to 2.5 ns, a share of 0.38 to 0.43 of each correction coming a cycle late), and the loop bench shows that the model with it predicts the transistors' answer to a step within 4 to 5 % at every corner ("model: the ring follows vctrl at once, the deck's about 2 ns later"). The lag acts against the memory, so the slower of the loop's two modes is faster. The delay line's plate bleeds changed the bands a little, and the model bench's ring is now fitted at the window's ends. Model bench, development run of commit 4336120, 2026-12-21 from 22:48 (machine clock), schematic fits:

| Corner | N = 12 | N = 14 | N = 16 | K, alpha at N = 16 |
|---|---|---|---|---|
| tt | 10.99 (icp 5) | 13.06 (icp 6) | 12.44 (icp 6) | 0.415, 0.191 |
| slow | 9.23 (icp 7) | 8.80 (icp 7) | 8.88 (icp 7) | 0.308, 0.200 |
| fast | 9.88 (icp 3) | 11.36 (icp 4) | 10.67 (icp 4) | 0.380, 0.238 |

Every corner and N is inside 8 to 15 MHz. The slow corner still uses the largest icp code, with 0.8 MHz to spare at N = 14, so the geometric DAC remains worth making. The loop bench's bandwidth from the transistors' own gain and memory is 13.5, 10.2 and 15.4 MHz at tt, slow and fast (N = 16), over the window at fast, where the logic chose icp code 5 at the loop bench's own fit.
