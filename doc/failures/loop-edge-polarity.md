# loop: the detector compared the wrong ring edge

The first behavioural loop never locked. The ring closes through one crossed pair, so the edge that the reference replaces is a rising edge at the multiplexer's B input, which is a falling edge of the delay line's output. The bench and the select timing were written for a rising edge of the delay-line output, half a ring cycle away. The crossing now sits at the delay line's outputs in the top cell, so fb and tap2 are named in phase with the B input, and the driver takes fb crossed so that a rising clk_out edge is the ring's rising edge.
