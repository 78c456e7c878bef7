* behavioural view: four stages whose delay follows the band capacitance over itail
.subckt dline in_p in_n out_p out_n tap2_p tap2_n itail band0 band1 band2 band3 vbn vdd33 vdd vss
Rit itail vss 5k
Bcode code vss V = (v(band0) > 0.6) + 2 * (v(band1) > 0.6) + 4 * (v(band2) > 0.6) + 8 * (v(band3) > 0.6)
Bk k vss V = (v(itail) / 5k / 100u) / (1 + 0.04 * v(code))
Bd0 d0 vss V = 0.3 * tanh((v(in_p) - v(in_n)) / 0.06)
Bp0 vss s1p I = 0.72m * v(k) * (v(vdd33) - 0.15 + 0.5 * v(d0) - v(s1p))
Bn0 vss s1n I = 0.72m * v(k) * (v(vdd33) - 0.15 - 0.5 * v(d0) - v(s1n))
Cp0 s1p vss 20f
Cn0 s1n vss 20f
Bd1 d1 vss V = 0.3 * tanh((v(s1p) - v(s1n)) / 0.06)
Bp1 vss tap2_p I = 0.72m * v(k) * (v(vdd33) - 0.15 + 0.5 * v(d1) - v(tap2_p))
Bn1 vss tap2_n I = 0.72m * v(k) * (v(vdd33) - 0.15 - 0.5 * v(d1) - v(tap2_n))
Cp1 tap2_p vss 20f
Cn1 tap2_n vss 20f
Bd2 d2 vss V = 0.3 * tanh((v(tap2_p) - v(tap2_n)) / 0.06)
Bp2 vss s3p I = 0.72m * v(k) * (v(vdd33) - 0.15 + 0.5 * v(d2) - v(s3p))
Bn2 vss s3n I = 0.72m * v(k) * (v(vdd33) - 0.15 - 0.5 * v(d2) - v(s3n))
Cp2 s3p vss 20f
Cn2 s3n vss 20f
Bd3 d3 vss V = 0.3 * tanh((v(s3p) - v(s3n)) / 0.06)
Bp3 vss out_p I = 0.72m * v(k) * (v(vdd33) - 0.15 + 0.5 * v(d3) - v(out_p))
Bn3 vss out_n I = 0.72m * v(k) * (v(vdd33) - 0.15 - 0.5 * v(d3) - v(out_n))
Cp3 out_p vss 20f
Cn3 out_n vss 20f
.ends
