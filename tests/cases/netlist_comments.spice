* comments, inline comments, parameters and continuations
.subckt amp in out vcc params: gain=2
* XQ9 is commented out and must not be found
* XQ9 vcc in out 0 npn13G2
XQ1 vcc in ; XQ8 must not be found either
+ out 0 npn13G2 Nx=1  $ one emitter
XR1 vcc out vss rppd w=1u l=4u b=0 $ load
.ends amp
.param gain=3
X1 i o vdd33 amp params: gain=4
