* behavioural view: fixed tail bias
.subckt bias standby vbn vdd33 vdd vss
Bvbn vbn vss V = 1.045 * (v(standby) < 0.6)
.ends
