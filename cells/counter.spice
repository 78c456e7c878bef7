* HBT CML divider by 12, 14 or 16 with one-cycle terminal count and a clear
.subckt counter clk_p clk_n nsel0 nsel1 load tc_p tc_n vbn vdd33 vdd vss

* clock buffer and followers, one follower pair for two flops
Xbuf clk_p clk_n cb_p cb_n vbn vdd33 vss cml_buf
Xck1 cb_p cb_n ck1_p ck1_n vbn vdd33 vss cml_ef
Xck2 cb_p cb_n ck2_p ck2_n vbn vdd33 vss cml_ef
Xck3 cb_p cb_n ck3_p ck3_n vbn vdd33 vss cml_ef
Xck4 cb_p cb_n ck4_p ck4_n vbn vdd33 vss cml_ef

* Johnson chain, masters open while clk is low
* While clear is up every slave is held, q1 at one and the others at zero, and
* the masters copy that state on each low clock. q1 uses the same slave cell
* with both pairs swapped, so its clear pulls q1_n low instead of q1_p.
Xm1 fb_n fb_p ck1_n ck1_p m1_p m1_n vbn vdd33 vss cml_latch
Xq1 m1_n m1_p ck1_p ck1_n q1_n q1_p clear vbn vdd33 vss counter_slave
Xm2 q1_p q1_n ck1_n ck1_p m2_p m2_n vbn vdd33 vss cml_latch
Xq2 m2_p m2_n ck1_p ck1_n q2_p q2_n clear vbn vdd33 vss counter_slave
Xm3 q2_p q2_n ck2_n ck2_p m3_p m3_n vbn vdd33 vss cml_latch
Xq3 m3_p m3_n ck2_p ck2_n q3_p q3_n clear vbn vdd33 vss counter_slave
Xm4 q3_p q3_n ck2_n ck2_p m4_p m4_n vbn vdd33 vss cml_latch
Xq4 m4_p m4_n ck2_p ck2_n q4_p q4_n clear vbn vdd33 vss counter_slave
Xm5 q4_p q4_n ck3_n ck3_p m5_p m5_n vbn vdd33 vss cml_latch
Xq5 m5_p m5_n ck3_p ck3_n q5_p q5_n clear vbn vdd33 vss counter_slave
Xm6 q5_p q5_n ck3_n ck3_p m6_p m6_n vbn vdd33 vss cml_latch
Xq6 m6_p m6_n ck3_p ck3_n q6_p q6_n clear vbn vdd33 vss counter_slave
Xm7 q6_p q6_n ck4_n ck4_p m7_p m7_n vbn vdd33 vss cml_latch
Xq7 m7_p m7_n ck4_p ck4_n q7_p q7_n clear vbn vdd33 vss counter_slave
Xm8 q7_p q7_n ck4_n ck4_p m8_p m8_n vbn vdd33 vss cml_latch
Xq8 m8_p m8_n ck4_p ck4_n q8_p q8_n clear vbn vdd33 vss counter_slave

* clear level from load
* The keep unit holds clear 0.6 V under vdd33 while load is high, above every
* clock follower level. With load low the four extra units take it 1.8 V down.
* They are switched at the source and keep vbn on their gate, so no edge of
* load charges a tail gate from the bias line.
XRc vdd33 clear vss rppd w=1u l=10.8u b=0                  $ 3 kohm, lets go about 0.2 ns after load falls
XMck clear vbn vss vss sg13_hv_nmos w=20u l=1u ng=4         $ 2 units
XMci clear vbn c_switch vss sg13_hv_nmos w=40u l=1u ng=8    $ 4 units
XMcs c_switch load_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2   $ node stays under vbn, safe for thin oxide
Xload_n load_n load vdd vss sg13g2_inv_1

* length decode, nsel 0 gives 12, 1 gives 14, 2 and 3 give 16
Xinv0 nsel0_n nsel0 vdd vss sg13g2_inv_1
Xnor12 len12 nsel0 nsel1 vdd vss sg13g2_nor2_1
Xnor14 len14 nsel0_n nsel1 vdd vss sg13g2_nor2_1
Xoff8 off8 nsel1 vdd vss sg13g2_inv_1
Xlen16 len16 off8 vdd vss sg13g2_inv_1

* Feedback tap, fb = q6, q7 or q8, fed back inverted into m1. The two
* unselected pairs are left with floating emitters, which is harmless in a
* transient but can stall an operating point.
XRp vdd33 fb_p vss rppd w=1u l=3.6u b=0
XRn vdd33 fb_n vss rppd w=1u l=3.6u b=0
XQ6p fb_n q6_p tap6 vss npn13G2 Nx=1
XQ6n fb_p q6_n tap6 vss npn13G2 Nx=1
XQ7p fb_n q7_p tap7 vss npn13G2 Nx=1
XQ7n fb_p q7_n tap7 vss npn13G2 Nx=1
XQ8p fb_n q8_p tap8 vss npn13G2 Nx=1
XQ8n fb_p q8_n tap8 vss npn13G2 Nx=1

* Tap tails, switched at the source with vbn on every gate. Switching the gate
* took its charge from vbn at each change of nsel. The switches are wide, so
* the selected unit keeps most of its overdrive (about 3 % less swing).
XMt6 tap6 vbn source6 vss sg13_hv_nmos w=30u l=1u ng=6
XMt7 tap7 vbn source7 vss sg13_hv_nmos w=30u l=1u ng=6
XMt8 tap8 vbn source8 vss sg13_hv_nmos w=30u l=1u ng=6
XMs6 source6 len12 vss vss sg13_lv_nmos w=24u l=0.13u ng=6     $ wide, the tail's source stays near vss
XMs7 source7 len14 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMs8 source8 len16 vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* tc is decoded from the masters, half a cycle ahead of the slaves. Clocked
* from fb, that centres it on the select flop's sampling edge (tap2 falling).
Xm2f m2_p m2_n m2f_p m2f_n vbn vdd33 vss cml_ef
Xtc m1_p m1_n m2f_n m2f_p tc_p tc_n vbn vdd33 vss cml_and
.ends counter

* counter slave latch, transparent while ck_p > ck_n, q held low while clear is up
.subckt counter_slave d_p d_n ck_p ck_n q_p q_n clear vbn vdd33 vss
XRp vdd33 q_p vss rppd w=1u l=3.6u b=0                     $ 1 kohm loads for 300 mV at 300 uA
XRn vdd33 q_n vss rppd w=1u l=3.6u b=0

* track and hold pairs
XQdp q_n d_p track vss npn13G2 Nx=1
XQdn q_p d_n track vss npn13G2 Nx=1
XQhp q_n q_p hold vss npn13G2 Nx=1
XQhn q_p q_n hold vss npn13G2 Nx=1

* clock pair, and the clear transistor beside it
* clear sits above the clock followers when up and takes the whole tail. Its
* collector goes through a cascode, because tied to q_p it would see two Vbe.
XQcp track ck_p tail vss npn13G2 Nx=1
XQcn hold ck_n tail vss npn13G2 Nx=1
XQclear clear_cascode clear tail vss npn13G2 Nx=1
XQcascode q_p vdd33 clear_cascode vss npn13G2 Nx=1
XMbleed clear_cascode vbn vss vss sg13_hv_nmos w=1u l=1u ng=1   $ about 10 uA, keeps the cascode emitter one Vbe down

XMt tail vbn vss vss sg13_hv_nmos w=30u l=1u ng=6          $ 3 units, as in cml_latch
.ends counter_slave
