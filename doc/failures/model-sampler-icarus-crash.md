# model: Icarus crashed in the sampling flop

The first runs of the model in Icarus 13 ended in a segmentation fault at the first ring edge. Removing the sampling flop, or the ring that clocks it, made it run.

The sampling flop kept the fb history in unpacked arrays and looked it up in a function with a loop variable declared inside the loop. We did not find which of these Icarus trips on.

The sampling flop now keeps its last three fb transitions in plain variables, and the crash is gone. Other block models should avoid the same pattern in Icarus.
