# model: the ring follows vctrl at once, the deck's about 2 ns later

With the plate bleeds in, the loop bench's ten transistor cycles gave a gain that agrees with the model's (k_ratio 1.003, 1.124 and 1.054 at tt, slow and fast), but a memory of 0.16 to 0.19 a cycle where the model, from the memory deck, carries 0.35 to 0.41. The model's answer to the 20 ps step missed the transistors' by 22.2 % at tt, 13.5 % at slow and 19.8 % at fast, mostly in the second and third cycles after the step (`signoff sim signoff/foydl.toml loop --corner tt,slow,fast`, 2026-12-21 from 22:10, machine clock, schematic).

The difference is the same at every corner. The memory read from the transistors is the line's memory less about 0.45 of the loop gain (0.44 to 0.48). That is what a ring does whose period follows vctrl with a lag: a share of each event's correction comes in the next reference cycle, and in the recursion of the loop's errors it acts against the memory. The model's ring took its period from vctrl at each edge.

A ring deck with vctrl stepped by 20 mV shows it (band 5 at 0.575 V, tt, scratch run of 22:32). The period first rises by 0.3 ps for about a nanosecond, while the tail current has moved and the swing replica has not yet, and then falls to its new value by 3.3 ns after the step. Of the phase that a ring changing its period at once would gain in the first reference cycle, 0.40 comes later, which a first-order lag of 2.2 ns gives.

## Fix

The model bench and the loop bench fit the lag on a ring deck of their own (benches/model_lag.sp, `fit.measure_lag`), and the model's ring takes its period from vctrl through a first-order lag of that time constant (lag_s). With 2.2 ns in the model of each corner's loop run, the model's answer to the step is -20.0, +12.2, +1.2, +3.2, +1.3 ps at tt against the transistors' -20.7, +12.3, +1.6, +2.8, +0.5 ps, and the difference is 4.1 %, 4.7 % and 4.6 % at tt, slow and fast (offline runs of the model on the loop runs' fits, 22:40).

The lag also changes acquisition. From a start 2 % slow, vctrl now swings to 0.85 V at N = 14 and 16 before the loop locks, where the model without the lag reached 0.79 V, so the logic bench's check that acquisition stays inside 0.35 to 0.80 V fails (tests/cases/model_params_tt.txt with lag_s 2.2 ns). The pump pulls in through every skipped injection, and the ring answers late. This is the case that the plan's pump gate is for (the design review's R9), and it is listed in signoff/pending.
