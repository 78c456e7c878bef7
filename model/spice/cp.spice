* behavioural view: up and dn currents, trim only in the overlap
.subckt cp up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 en out vbn vdd vss
Bicp icp vss V = 50u + 27u * ((v(icp0) > 0.6) + 2 * (v(icp1) > 0.6) + 4 * (v(icp2) > 0.6))
Btrim trim vss V = (v(trim0) > 0.6) + 2 * (v(trim1) > 0.6) + 4 * (v(trim2) > 0.6) + 8 * (v(trim3) > 0.6) + 16 * (v(trim4) > 0.6) + 32 * (v(trim5) > 0.6)
Bu u vss V = v(up) / v(vdd)
Bd d vss V = v(dn) / v(vdd)
Bcp vss out I = (v(en) > 0.6) * v(icp) * (v(u) * (v(out) < v(vdd) - 0.15) - v(d) * (v(out) > 0.15) + 0.14 * (v(trim) - 32) / 32 * v(u) * v(d))
.ends
