# model: the delay line's memory breaks the single-pole bandwidth

With alpha from the fit in the model (0.384 at tt, band 5 at 0.575 V, model bench of 2026-12-21 from 19:11, machine clock), the model bench stopped at tt and fast because the bandwidth runner printed no bandwidth. Its answer to a 20 ps step alternated in sign, -21.3, +16.3, -10.6, +7.8, -5.5 ps (N = 12, band 10, icp 3), and the runner's fit of one decaying mode read a gain of 1.71.

Two things were wrong. The model's ring applied the memory to every edge, so each ring edge after an injection carried alpha times the one before, and the injected edge's disturbance reached the N-th edge as alpha / (1 - alpha), about 0.62, instead of the 0.38 that the memory deck measures on the injected edge alone. The transistor loop's answer to the step alternates with about 0.38 a cycle (loop bench, tt, 2026-12-21 from 18:30), so the model now applies alpha to the injected edge only. Its answer then reads -20.9, +12.1, -3.3, +2.7, -0.5 ps.

The second is the fit. With memory each error after a step is (1 - K - alpha) times the one before plus alpha times the one before that, so the answer has two modes, a fast one that alternates and a slower one. The bandwidth runner now prints the errors, and the bench fits K and alpha to them (measure.step_gain) and takes the bandwidth of the slower mode, the larger root of z^2 - (1 - K - alpha) z - alpha. Without memory this is the old -ln(1 - K) f_ref / (2 pi).

The slower mode is slower than 1 - K: at K = 0.31 and alpha = 0.38 it decays by 0.79 a cycle, 7.5 MHz, under the specification's 8 MHz. The logic's gain target was raised from 0.311 to 0.40 of 8192, which puts the slower mode near 9.7 MHz at tt (10.6, 12.0 and 9.8 MHz at N = 12, 14 and 16 on the tt fit of 19:11, model).
