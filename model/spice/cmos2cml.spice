* behavioural view: 1.2 V CMOS to collector-level CML
.subckt cmos2cml in out_p out_n vbn vdd33 vdd vss
Bs s vss V = tanh((v(in) - 0.5 * v(vdd)) / 0.03)
Btp tp vss V = v(vdd33) - 0.15 + 0.15 * v(s)
Btn tn vss V = v(vdd33) - 0.15 - 0.15 * v(s)
Rp tp out_p 1k
Rn tn out_n 1k
Cp out_p vss 25f
Cn out_n vss 25f
.ends
