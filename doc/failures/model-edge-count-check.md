# model: ring-edge count assertion fired in lock

The first cold start in tb_cold_start (model view, N = 16, made-up tt parameters) reported 13 assertions after lock, with 17 and 15 ring edges in alternate reference cycles. The loop itself was locked and steady.

The check counted rising fb edges between falling reference edges. At 3.2 GHz the falling edge comes 2.5 ns after the rising one, which is exactly eight ring periods, so the injected edge and the falling edge fall together and the count moves by one with a few ps of error. The same holds at N = 12 and 14.

The check now closes each count half a ring period after the falling reference edge, well away from any ring edge.
