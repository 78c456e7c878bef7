* behavioural view: static CML high
.subckt cml_tie hi lo vbn vdd33 vss
Bh hi vss V = v(vdd33)
Bl lo vss V = v(vdd33) - 0.3
.ends
