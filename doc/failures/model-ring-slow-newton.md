# model bench: ring operating points at the slow corner

At the slow corner Newton failed in every run of the model bench's ring deck, with NaN in the HBTs' temperature limiting, and so did dynamic gmin stepping before true gmin stepping converged. Each operating point took about 1500 iterations and 6.3 to 6.8 CPU s, against 2.5 s for the run's transient (bands 5 and 12, schematic, rusage in single runs of the deck on 2026-12-21). The 48 ring runs took 438 s of the bench's 578 s of fit there. At tt Newton converges in each run and the operating point costs about 0.15 s.

Better starting guesses did not help. With every named node set to the exact solution of the same point (as nodesets, or held by .ic in a transient), Newton still ended in NaN, and 1000 iterations did not help. Without nodesets gmin and source stepping both failed. Newton did converge once any one group of the ring's loads was left out (the two detector cells, the driver with its serializer load, or a single counter follower pair), so the fault is in the solver's path, as in the band bench with the whole cells behind the buffers.

## Fix

The ring and memory decks run with `gminsteps=0` and KLU. Newton still fails at slow, but in about 0.3 s with KLU, and source stepping then converges in about 380 iterations, 2 to 2.3 s in all. KLU also cut the transient at tt by about 8 %. At bands 5 and 12 (tt and slow) the periods agreed with the old set-up within 0.06 ps, and alpha on the memory deck was unchanged to five digits. The pump deck keeps its solver, because with KLU its operating point failed at tt on a singular matrix at a MOS noise node, and source stepping alone found no operating point for it at tt or slow.
