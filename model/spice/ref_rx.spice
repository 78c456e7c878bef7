* behavioural view: threshold at mid-supply, 20 ps edges
.subckt ref_rx in out vdd vss
Bt t vss V = v(vdd) * 0.5 * (1 + tanh((v(in) - 0.5 * v(vdd)) / 0.02))
Rt t out 1k
Ct out vss 20f
.ends
