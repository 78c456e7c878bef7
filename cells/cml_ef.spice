* emitter follower pair, one Vbe down from collector level
.subckt cml_ef in_p in_n out_p out_n vbn vdd33 vss
XQp vdd33 in_p out_p vss npn13G2 Nx=1
XQn vdd33 in_n out_n vss npn13G2 Nx=1
* 300 uA sinks: slew of a clock pair and 20 fF of wire at 3.2 GHz
XMp out_p vbn vss vss sg13_hv_nmos w=30u l=1u ng=6
XMn out_n vbn vss vss sg13_hv_nmos w=30u l=1u ng=6
.ends cml_ef
