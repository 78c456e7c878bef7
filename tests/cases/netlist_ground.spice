* ground reached from inside a subcircuit, by 0 and by gnd
.subckt follower in out vcc
XQ1 vcc in out 0 npn13G2
XQ2 vcc in out2 gnd npn13G2
XM1 out bias 0 0 sg13_hv_nmos w=10u l=1u
.ends follower
X1 a b vdd33 follower
