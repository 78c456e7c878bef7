# model bench: pump deck without an operating point

The pump deck of the model bench (detector cells, PFD, pump and filter with the bias cell and vctrl held at 0.575 V, tt, schematic) found no operating point. gmin stepping, source stepping and the transient operating point all ended in NaN in the translators of the detector cells after about two minutes. The same deck with a few more loads on vctrl had converged once, so the solver's path, not the circuit, was at fault.

We first started the deck cold instead, with both supplies ramped from zero and `uic`. That made the pump's replica loop part of every run: its control node (`xcp.match`) was still moving 80 ns after power-up, and the charges per event read 543 uA effective at icp code 0 and a balance point that jumped by 140 ps between codes 2 and 3.

The deck now starts from an operating point with its CML inputs at 0 V, so the detector cells' HBTs are off, and with nodesets for the bias cell's core and output nodes. The inputs rise to their CML levels over the first 2 ns while skip holds the PFD in reset, because at the slow corner a 0.5 ns rise stopped the run with a time step too small in the gate followers. Each icp code moves the replica loop, so every code measured gets its own run from its own operating point. The filter deck uses the same nodesets.
