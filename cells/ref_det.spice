* reference activity detector, a retriggerable one-shot on ref_cmos
.subckt ref_det ref_cmos ref_ok vdd vss

* Rising-edge pulse. The delay is an RC on ref_cmos rather than the kit's
* dlygate4sd3_1, whose long-channel inner stages let each fast edge lift the
* next weakly held node to 13 % over vdd. The slow edge also keeps the
* inverter's output from overshooting, and charge_n carries a MIM capacitor
* because ref_cmos reaches it directly.
XRD ref_cmos ref_slow vss rppd w=0.5u l=19u b=0                     $ 10 kohm, with the 50 fF a pulse of 0.45 to 0.7 ns
XCD ref_slow vss cap_cmim w=5.8u l=5.8u                             $ 50 fF
XI ref_late_n ref_slow vdd vss sg13g2_inv_1
XG charge_n ref_cmos ref_late_n vdd vss sg13g2_nand2_2             $ drives the wide charge switch
XCG charge_n vss cap_cmim w=2.2u l=2.2u                             $ 7 fF against the kick from ref_cmos

* Timing node, charged on each edge and bled to vss. ref_ok falls 27 to 51 ns
* after the last edge over the corners and their crossings, mostly from the
* sense inverter's trip point, and rises within 0.9 ns of the first new edge.
XPC hold charge_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4          $ fills the capacitor from 0 V within one pulse
XCH hold vss cap_cmim w=18u l=18u                                   $ 0.49 pF
XRH hold vss vss rppd w=0.5u l=180u b=0                             $ 94 kohm, rppd for its small spread over temperature

* threshold with hysteresis
XP1 sense hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1 sense hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPK sense active vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1            $ very weak latch, no chatter on the slow decay
XNK sense active vss vss sg13_lv_nmos w=0.15u l=2u ng=1            $ a stronger one moved the trip point at ss, -40 C
XA active sense vdd vss sg13g2_inv_1
XB ref_ok active vdd vss sg13g2_buf_2                               $ drives the wire to the logic
.ends
