# model bench: ring runs without an operating point

At the fast corner the ring deck of the model bench found no operating point at vctrl = 0.80 V in bands 0 and 1 (schematic), always with the multiplexer's select follower (`xmux.xqfp`) named. The other 46 runs of the deck converged, and the same two points failed again 2 mV higher. After the cells changed, a later run at the fast corner failed at four other points (bands 1, 4 and 5 at 0.35 V, band 7 at 0.575 V), so which points fail cannot be predicted. At the slow corner the deck failed in 35 of 48 runs with a time step too small in the same follower while it carried the input stages of the counter, select flop, detector cell and sampling flop and the driver into the serializer load as the ring's loads. More iterations and gmin or source steps made even the deck's first operating point fail.

The loads are now the band bench's estimate, with which every run converged at the slow corner. At band 4 and tt the two sets of loads gave periods within 0.4 % of each other (318.3 and 317.1 ps at 0.594 V). A point whose run still fails is run again on its own: its operating point is found at 0.575 V (or at 0.45 V for a point at 0.575 V, or when the first retry fails too), vctrl ramps to the point in 0.5 ns, and the period is read after 8 ns, because the ring takes over 3 ns to settle after a vctrl step. Each retry costs about 32 s of CPU time. At the fast corner that gave 178.4 ps for band 0 and 191.2 ps for band 1 at 0.80 V.
