* behavioural view: A when sel is high, else B
.subckt mux a_p a_n b_p b_n sel_p sel_n out_p out_n vbn vdd33 vss
Bw w vss V = 0.5 * (1 + tanh((v(sel_p) - v(sel_n)) / 0.03))
Bd d vss V = 0.3 * tanh((v(w) * (v(a_p) - v(a_n)) + (1 - v(w)) * (v(b_p) - v(b_n))) / 0.06)
Btp tp vss V = v(vdd33) - 0.15 + 0.5 * v(d)
Btn tn vss V = v(vdd33) - 0.15 - 0.5 * v(d)
Rp tp out_p 1k
Rn tn out_n 1k
Cp out_p vss 25f
Cn out_n vss 25f
.ends
