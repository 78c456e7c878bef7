* behavioural view: fixed tail bias
.subckt bias standby vbn vdd33 vdd vss
Bvbn vbn vss V = 0.68 * (v(standby) < 0.6)
.ends
