* injection select flop, sel = (tc and not ref, retimed on tap2 falling) and tap2
.subckt select_ff tc_p tc_n tap2_p tap2_n ref_p ref_n inj_en sel_p sel_n vbn vdd33 vdd vss

* followers for the lower pairs and the flop clock
Xref ref_p ref_n rf_p rf_n vbn vdd33 vss cml_ef
Xtck tap2_p tap2_n tk_p tk_n vbn vdd33 vss cml_ef
Xtsel tap2_p tap2_n ts_p ts_n vbn vdd33 vss cml_ef

* While inj_en is low, force sits 0.6 V under vdd33, above every follower
* level, and its transistors take both AND tails into the p-side cascodes, so
* d and sel are full-swing zeros. Switching the tails off instead left the
* lower emitters floating, and tap2 kicked sel up by 100 mV through them.
* With inj_en high force drops 1.8 V, below any follower level.
XRf vdd33 force vss rppd w=1u l=21.6u b=0
XMfk force vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
XMfi force vbn f_switch vss sg13_hv_nmos w=20u l=1u ng=4
XMfs f_switch inj_en vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* d = tc and not ref
XRdp vdd33 d_p vss rppd w=1u l=3.6u b=0
XRdn vdd33 d_n vss rppd w=1u l=3.6u b=0
XQdap d_n tc_p d_upper vss npn13G2 Nx=1
XQdan d_p tc_n d_upper vss npn13G2 Nx=1
XQdc d_p vdd33 d_cascode vss npn13G2 Nx=1
XQdbp d_upper rf_n d_lower vss npn13G2 Nx=1
XQdbn d_cascode rf_p d_lower vss npn13G2 Nx=1
XQdf d_cascode force d_lower vss npn13G2 Nx=1
XMdt d_lower vbn vss vss sg13_hv_nmos w=30u l=1u ng=6

* flop, q moves on the tap2 falling edge
Xmq d_p d_n tk_p tk_n mq_p mq_n vbn vdd33 vss cml_latch
Xq mq_p mq_n tk_n tk_p q_p q_n vbn vdd33 vss cml_latch

* sel = q and tap2
XRsp vdd33 sel_p vss rppd w=1u l=3.6u b=0
XRsn vdd33 sel_n vss rppd w=1u l=3.6u b=0
XQsap sel_n q_p s_upper vss npn13G2 Nx=1
XQsan sel_p q_n s_upper vss npn13G2 Nx=1
XQsc sel_p vdd33 s_cascode vss npn13G2 Nx=1
XQsbp s_upper ts_p s_lower vss npn13G2 Nx=1
XQsbn s_cascode ts_n s_lower vss npn13G2 Nx=1
XQsf s_cascode force s_lower vss npn13G2 Nx=1
XMst s_lower vbn vss vss sg13_hv_nmos w=30u l=1u ng=6
.ends select_ff
