* HBT CML divider by 12, 14 or 16 with one-cycle terminal count
.subckt counter clk_p clk_n nsel0 nsel1 tc_p tc_n vbn vdd33 vdd vss

* clock buffer and followers, one follower pair for two flops
Xbuf clk_p clk_n cb_p cb_n vbn vdd33 vss cml_buf
Xck1 cb_p cb_n ck1_p ck1_n vbn vdd33 vss cml_ef
Xck2 cb_p cb_n ck2_p ck2_n vbn vdd33 vss cml_ef
Xck3 cb_p cb_n ck3_p ck3_n vbn vdd33 vss cml_ef
Xck4 cb_p cb_n ck4_p ck4_n vbn vdd33 vss cml_ef

* Johnson chain, masters open while clk is low
Xm1 fb_n fb_p ck1_n ck1_p m1_p m1_n vbn vdd33 vss cml_latch
Xq1 m1_p m1_n ck1_p ck1_n q1_p q1_n vbn vdd33 vss cml_latch
Xm2 q1_p q1_n ck1_n ck1_p m2_p m2_n vbn vdd33 vss cml_latch
Xq2 m2_p m2_n ck1_p ck1_n q2_p q2_n vbn vdd33 vss cml_latch
Xm3 q2_p q2_n ck2_n ck2_p m3_p m3_n vbn vdd33 vss cml_latch
Xq3 m3_p m3_n ck2_p ck2_n q3_p q3_n vbn vdd33 vss cml_latch
Xm4 q3_p q3_n ck2_n ck2_p m4_p m4_n vbn vdd33 vss cml_latch
Xq4 m4_p m4_n ck2_p ck2_n q4_p q4_n vbn vdd33 vss cml_latch
Xm5 q4_p q4_n ck3_n ck3_p m5_p m5_n vbn vdd33 vss cml_latch
Xq5 m5_p m5_n ck3_p ck3_n q5_p q5_n vbn vdd33 vss cml_latch
Xm6 q5_p q5_n ck3_n ck3_p m6_p m6_n vbn vdd33 vss cml_latch
Xq6 m6_p m6_n ck3_p ck3_n q6_p q6_n vbn vdd33 vss cml_latch
Xm7 q6_p q6_n ck4_n ck4_p m7_p m7_n vbn vdd33 vss cml_latch
Xq7 m7_p m7_n ck4_p ck4_n q7_p q7_n vbn vdd33 vss cml_latch
Xm8 q7_p q7_n ck4_n ck4_p m8_p m8_n vbn vdd33 vss cml_latch
Xq8 m8_p m8_n ck4_p ck4_n q8_p q8_n vbn vdd33 vss cml_latch

* length decode, nsel 0 gives 12, 1 gives 14, 2 and 3 give 16
Xinv0 nsel0_n nsel0 vdd vss sg13g2_inv_1
Xnor12 len12 nsel0 nsel1 vdd vss sg13g2_nor2_1
Xnor14 len14 nsel0_n nsel1 vdd vss sg13g2_nor2_1

* Feedback tap, fb = q6, q7 or q8, fed back inverted into m1. The two
* unselected pairs are left with floating emitters, which is harmless in a
* transient but can stall an operating point, so the benches start with uic.
XRp vdd33 fb_p vss rppd w=1u l=3.6u b=0
XRn vdd33 fb_n vss rppd w=1u l=3.6u b=0
XQ6p fb_n q6_p tap6 vss npn13G2 Nx=1
XQ6n fb_p q6_n tap6 vss npn13G2 Nx=1
XQ7p fb_n q7_p tap7 vss npn13G2 Nx=1
XQ7n fb_p q7_n tap7 vss npn13G2 Nx=1
XQ8p fb_n q8_p tap8 vss npn13G2 Nx=1
XQ8n fb_p q8_n tap8 vss npn13G2 Nx=1
XMt6 tap6 vbn src6 vss sg13_hv_nmos w=30u l=1u ng=6
XMt7 tap7 vbn src7 vss sg13_hv_nmos w=30u l=1u ng=6
XMt8 tap8 vbn src8 vss sg13_hv_nmos w=30u l=1u ng=6
* wide switches keep the source drop small at a 1.14 V gate
XMs6 src6 len12 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
XMs7 src7 len14 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
XMs8 src8 nsel1 vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* tc is decoded from the masters, half a cycle ahead of the slaves. Clocked
* from fb, that centres it on the select flop's sampling edge (tap2 falling).
Xm2f m2_p m2_n m2f_p m2f_n vbn vdd33 vss cml_ef
Xtc m1_p m1_n m2f_n m2f_p tc_p tc_n vbn vdd33 vss cml_and
.ends counter
