* injection select flop with capture hold and skipped-injection flag
.subckt select_ff tc_p tc_n tap2_p tap2_n ref_p ref_n inj_en capture sel_p sel_n skipped vbn vdd33 vdd vss

* followers for the lower pairs and the flop clocks
Xref ref_p ref_n rf_p rf_n vbn vdd33 vss cml_ef
Xtck tap2_p tap2_n tk_p tk_n vbn vdd33 vss cml_ef
Xtsel tap2_p tap2_n ts_p ts_n vbn vdd33 vss cml_ef

* While inj_en is low, force sits 0.6 V under vdd33, above every follower
* level, and its transistors take the gate tails into their zero side, so the
* slave input, the skip input and sel are full-swing zeros. Switching the tails
* off instead left the lower emitters floating, and tap2 kicked sel up through them.
* With inj_en high force drops 1.8 V, below any follower level.
XRf vdd33 force vss rppd w=1u l=21.6u b=0
XMfk force vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
XMfi force vbn f_switch vss sg13_hv_nmos w=20u l=1u ng=4
XMfs f_switch inj_en vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* Hold level, the same levels as force but set by the capture flop. The extra
* units keep vbn on their gate and are switched at the source from hold_qn,
* because an inverter supplied from vbn took their gate charge from the bias line.
XRh vdd33 hold vss rppd w=1u l=21.6u b=0                    $ 6 kohm, 0.6 V on one unit
XMhk hold vbn vss vss sg13_hv_nmos w=10u l=1u ng=2           $ keep unit
XMhi hold vbn h_switch vss sg13_hv_nmos w=20u l=1u ng=4      $ 2 units, 1.8 V in all when hold is off
XMhs h_switch hold_qn vss vss sg13_lv_nmos w=4u l=0.13u ng=1  $ node stays under vbn, safe for thin oxide

* The master takes tc while tap2 is high and holds it from tap2 falling. The
* slave passes master and not ref while tap2 is low, so sel opens on tap2
* rising only if the reference was still low then. The skip latch beside it
* catches master and ref, a terminal count whose reference came first.
Xmq tc_p tc_n tk_p tk_n mq_p mq_n vbn vdd33 vss cml_latch

* g = master and not ref, zero while force is up, one while hold is up
XRgp vdd33 g_p vss rppd w=1u l=3.6u b=0
XRgn vdd33 g_n vss rppd w=1u l=3.6u b=0
XQgap g_n mq_p g_upper vss npn13G2 Nx=1
XQgan g_p mq_n g_upper vss npn13G2 Nx=1
XQgc g_p vdd33 g_cascode vss npn13G2 Nx=1
XQgbp g_upper rf_n g_lower vss npn13G2 Nx=1
XQgbn g_cascode rf_p g_lower vss npn13G2 Nx=1
XQgf g_cascode force g_lower vss npn13G2 Nx=1
XQgh g_hold hold g_lower vss npn13G2 Nx=1
XQghc g_n vdd33 g_hold vss npn13G2 Nx=1
XMgb g_hold vbn vss vss sg13_hv_nmos w=1u l=1u ng=1                $ bleed, else g_hold floats up and XQgh sees 2 Vbe
XMgt g_lower vbn vss vss sg13_hv_nmos w=30u l=1u ng=6

* slave, open while tap2 is low
Xq g_p g_n tk_n tk_p q_p q_n vbn vdd33 vss cml_latch

* sel = slave and (tap2 or hold), zero while force is up
XRsp vdd33 sel_p vss rppd w=1u l=3.6u b=0
XRsn vdd33 sel_n vss rppd w=1u l=3.6u b=0
XQsap sel_n q_p s_upper vss npn13G2 Nx=1
XQsan sel_p q_n s_upper vss npn13G2 Nx=1
XQsc sel_p vdd33 s_cascode vss npn13G2 Nx=1
XQsbp s_upper ts_p s_lower vss npn13G2 Nx=1
XQsbn s_cascode ts_n s_lower vss npn13G2 Nx=1
XQsf s_cascode force s_lower vss npn13G2 Nx=1
XQsh s_upper hold s_lower vss npn13G2 Nx=1
XMst s_lower vbn vss vss sg13_hv_nmos w=30u l=1u ng=6

* k = master and ref, zero while force is up
XRkp vdd33 k_p vss rppd w=1u l=3.6u b=0
XRkn vdd33 k_n vss rppd w=1u l=3.6u b=0
XQkap k_n mq_p k_upper vss npn13G2 Nx=1
XQkan k_p mq_n k_upper vss npn13G2 Nx=1
XQkc k_p vdd33 k_cascode vss npn13G2 Nx=1
XQkbp k_upper rf_p k_lower vss npn13G2 Nx=1
XQkbn k_cascode rf_n k_lower vss npn13G2 Nx=1
XQkf k_cascode force k_lower vss npn13G2 Nx=1
XMkt k_lower vbn vss vss sg13_hv_nmos w=30u l=1u ng=6

* skip latch, open while tap2 is low like the slave
Xkq k_p k_n tk_n tk_p kq_p kq_n vbn vdd33 vss cml_latch

* translators, the skip latch inverted and the reference
* The reference reaches its translator through a buffer, which keeps the
* translator's MOS followers off the multiplexer's A input.
Xset kq_n kq_p set_n vbn vdd33 vdd vss cml2cmos
Xrb ref_p ref_n rb_p rb_n vbn vdd33 vss cml_buf
Xrefc rb_p rb_n ref_c vbn vdd33 vdd vss cml2cmos

* Flag set by the skip latch and cleared while the reference is low. It ends
* half a reference cycle before the next reference edge, so the detector that
* it holds in reset is free again for that edge.
* The translators' edges would lift the latch and clock nodes about 10 % over
* vdd through the gates' gate-drain capacitance. The reference therefore reaches
* its gates through a resistor, and the latch and clock nodes carry MIM
* capacitors. set_n goes straight in, because its pulse is too short for a filter.
XRref ref_c ref_slow vss rppd w=1u l=38.5u b=0              $ 10 kohm, about 25 ps on a gate input
Xflag flag set_n flag_n vdd vss sg13g2_nand2_1
Xflag_n flag_n ref_slow flag vdd vss sg13g2_nand2_1
XCflag flag vss cap_cmim w=2.6u l=2.6u                      $ 10 fF
XCflag_n flag_n vss cap_cmim w=2.6u l=2.6u
Xout skipped flag vdd vss sg13g2_buf_2

* Capture flop, capture taken at each falling reference edge. hold therefore
* rises and falls only while the reference is low, and inj_en clears it.
Xrefb ref_b ref_slow vdd vss sg13g2_inv_1
XCrefb ref_b vss cap_cmim w=4u l=4u                          $ 24 fF, a slow clock edge for the flop's own nodes
Xhold hold_q hold_qn ref_b capture inj_en vdd vss sg13g2_dfrbp_1
.ends select_ff
