* CML buffer stage, collector level in and out
.subckt cml_buf in_p in_n out_p out_n vbn vdd33 vss
* 750 ohm loads for 300 mV at 400 uA
XRp vdd33 out_p vss rppd w=1u l=2.7u b=0
XRn vdd33 out_n vss rppd w=1u l=2.7u b=0

XQp out_n in_p tail vss npn13G2 Nx=1
XQn out_p in_n tail vss npn13G2 Nx=1

* tail, 4 units for a fan-out of four follower pairs
XMt tail vbn vss vss sg13_hv_nmos w=40u l=1u ng=8
.ends cml_buf
