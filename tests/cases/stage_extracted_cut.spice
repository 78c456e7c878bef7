* dline_stage, extracted
.subckt pad_ring a b
Cw0 a b 9e-15
.ends pad_ring
.subckt dline_stage in_p in_n out_p out_n itail vgate band0 band1 band2 band3 vdd33 vss
X0 out_n in_p tail vss npn13G2 nx=1
X1 out_p in_n tail vss npn13G2 nx=1
X2 out_p out_p_0 cap_cmim l=2.77u w=2.52u
Cw0 out_p vss 2.0e-15
Cw1 out_n vss 1.5e-15
Cw2 out_p out_n 0.25f
Cw3 in_p vss 1e-15
Cw4 in_n vss 1.2e-15
Cw5 in_p out_n 1e-16
Cw6 itail vss 3.0e-15
Cw7 vgate vdd33 5e-15
Cw8 vgate
+ vss 1e-15
Cw9 band0 vss 0.5e-15
Cw10 band1 vss 0.6e-15
Cw11 band2 vss 0.7e-15
Cw12 band3 vss 0.8e-15
Cw13 tail vss 4e-15
