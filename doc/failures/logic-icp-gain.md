# logic: icp chosen too high from the end counts

The first cold start in tb_cold_start (model view, N = 16, the made-up tt parameters in tests/cases) picked icp code 3 from an end-count span of 17. tb_bandwidth with those codes (band 4, trim 51) fitted g = 0.390 from the decay, a bandwidth of 15.7 MHz, above the specification's 15 MHz. Code 2 gives g = 0.306 and 11.6 MHz in the same bench.

Three things push the real decay above the target of 0.31 that the logic aimed at. A span of 17 counts stands for about 17.9, because each count is cut to a whole number. The tuning curve is steeper near the lock point than on average over the preset span. And the pump's charge lands 0.52 ns after the edge, so the first ring cycles after it still run at the old period, which leaves a second, fast pole and makes the dominant decay about 5 % faster than N Kt Icp / C.

The fix then aimed the sequencer at g = 0.295 from the counts, and it picked code 2 here. The cold starts at N = 12, 14 and 16 then landed at g = 0.27 to 0.30 (logic bench, model view). The target has since moved to 0.40 with the delay line's memory and the geometric pump (Block interfaces, Calibration arithmetic).
