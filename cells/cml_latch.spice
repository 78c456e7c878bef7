* CML D latch, transparent while ck_p > ck_n
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n vbn vdd33 vss
* 1 kohm loads for 300 mV at 300 uA
XRp vdd33 q_p vss rppd w=1u l=3.6u b=0
XRn vdd33 q_n vss rppd w=1u l=3.6u b=0

* track pair
XQdp q_n d_p track vss npn13G2 Nx=1
XQdn q_p d_n track vss npn13G2 Nx=1

* hold pair
XQhp q_n q_p hold vss npn13G2 Nx=1
XQhn q_p q_n hold vss npn13G2 Nx=1

* clock pair at follower level
XQcp track ck_p tail vss npn13G2 Nx=1
XQcn hold ck_n tail vss npn13G2 Nx=1

* tail, 3 units
XMt tail vbn vss vss sg13_hv_nmos w=30u l=1u ng=6
.ends cml_latch
