* serializer clock input model: follower pair and the clock pair of a CML latch
.subckt serializer_load in_p in_n vbn vdd33 vss

* wire, 40 fF a side
XWP in_p vss cap_cmim w=5.16u l=5.16u
XWN in_n vss cap_cmim w=5.16u l=5.16u

* emitter followers
XFP vdd33 in_p ck_p vss npn13G2 Nx=1
XFN vdd33 in_n ck_n vss npn13G2 Nx=1
XSP ck_p vbn vss vss sg13_hv_nmos w=40u l=1u ng=8                $ 4 units
XSN ck_n vbn vss vss sg13_hv_nmos w=40u l=1u ng=8

* latch with its data held, so the clock pair sees a real stack
XC1 data_e ck_p tail vss npn13G2 Nx=2
XC2 hold_e ck_n tail vss npn13G2 Nx=2
XIT tail vbn vss vss sg13_hv_nmos w=200u l=1u ng=40              $ 20 units, 2 mA
XD1 q_n vdd33 data_e vss npn13G2 Nx=2
XD2 q_p d_n data_e vss npn13G2 Nx=2
XH1 q_n q_p hold_e vss npn13G2 Nx=2
XH2 q_p q_n hold_e vss npn13G2 Nx=2
XRP vdd33 q_p vss rppd w=4u l=2.2u b=0                           $ 150 ohm, 0.3 V at 2 mA
XRN vdd33 q_n vss rppd w=4u l=2.2u b=0
XRD vdd33 d_n vss rppd w=1u l=11.3u b=0                          $ data low, 0.3 V under vdd33
XID d_n vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
.ends
