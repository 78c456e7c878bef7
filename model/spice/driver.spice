* behavioural view: CML buffer at collector level
.subckt driver in_p in_n out_p out_n vbn vdd33 vss
Bd d vss V = 0.3 * tanh((v(in_p) - v(in_n)) / 0.06)
Btp tp vss V = v(vdd33) - 0.15 + 0.5 * v(d)
Btn tn vss V = v(vdd33) - 0.15 - 0.5 * v(d)
Rp tp out_p 1k
Rn tn out_n 1k
Cp out_p vss 15f
Cn out_n vss 15f
.ends
