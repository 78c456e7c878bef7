* two levels, one HBT at the top and two in a pair
.subckt pair a b out vcc
XQ1 out a tail vss npn13G2 Nx=1
XQ2 vcc b
+ tail vss npn13G2 Nx=1
XM1 tail bias vss vss sg13_hv_nmos w=10u l=1u
.ends pair
.subckt stage in out vcc
Xp in ref out vcc pair
.ends
X1 i o vdd33 stage
XQ3 vdd33 o 0 0 npn13G2
