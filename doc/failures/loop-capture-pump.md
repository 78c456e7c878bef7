# loop: pump enabled before the captured edge

The first ten-cycle run with the release 0.2 counter and select flop (loop bench, tt, schematic) raised capture 4 ns before a reference edge, dropped it 1 ns after that edge and enabled the pump 3 ns after it. vctrl rose from 0.51 V to 1.06 V within 6 ns of the edge that restarted the ring, and the lock checks all failed.

capture is taken by the select flop on falling reference edges, so that timing held the ring at the multiplexer for a whole extra reference cycle, and the edge that restarted it came after the pump was on. The captured edge has no ring edge of its own, so the detector's up flip-flop was set by the reference and stayed set for a whole reference cycle, the failure that the skipped-injection reset exists for.

The benches now drive the controls as the logic and the select flop bench do. inj_en, capture and load change 0.6 ns after a reference edge, capture is high across one falling reference edge and falls after the rising edge before the captured one, load falls with it, and the pump starts half a reference cycle after the captured edge.
