# model bench: ring operating points at the slow corner

At the slow corner Newton failed in every run of the model bench's ring deck, with NaN in the HBTs' temperature limiting, and so did dynamic gmin stepping before true gmin stepping converged. Each operating point took about 1500 iterations and 6.3 to 6.8 CPU s, against 2.5 s for the run's transient (bands 5 and 12, schematic, rusage in single runs of the deck on 2026-12-21). The 48 ring runs took 438 s of the bench's 578 s of fit there, and the memory deck's two operating points another 14 s. At tt and fast Newton converges in 13 to 22 iterations, about 0.15 s.

Better starting guesses did not help. With every named node set to the exact solution of the same point (as nodesets, or held by .ic in a transient), Newton still ended in NaN, and 1000 iterations did not help. Without nodesets gmin and source stepping both failed. Newton did converge once any one group of the ring's loads was left out (the two detector cells, the driver with its serializer load, or a single counter follower pair), so the fault is in the solver's path, as in the band bench with the whole cells behind the buffers.

KLU with `gminsteps=0` first looked right: Newton failed in 0.3 s at slow and source stepping took 2 s, and the periods moved by less than 0.06 ps. At fast, however, Newton failed with KLU where it converges with the default solver, and source stepping then failed in 15 of 34 runs, which went on to the transient operating point. The fast ring deck took 199 s against 194 s for all 48 runs before.

## Fix

The decks keep the default solver. Before the ring deck, the fit runs one operating point of the same circuit on Newton alone (gmin and source stepping off, the transient fallback cut to 1 ps), `model_ring_probe` in the bench's folder. Where Newton fails there, the ring, retry and memory decks run with `noopiter gminsteps=0`, so every operating point goes straight to source stepping, about 2 s at slow. Elsewhere they run as before. In the model bench's run of tt, slow and fast on 2026-12-21 the probe sent only slow to source stepping, all 34 ring runs there converged that way, and the ring deck took 173 s at slow, 108 s at tt and 137 s at fast.

Later, with the probe in place, the decks that it sends to source stepping run on KLU too. In single runs at slow on 2026-12-22 (bands 0, 7 and 15, schematic) source stepping took 1.4 s on KLU against 2.2 s, eight ring runs took 39 s against 45 s, and every period agreed within 0.001 ps. The lag deck's lag moved by 0.01 ps. Where Newton converges the decks stay on the default solver.
