* current-steering charge pump with overlap trim
.subckt cp up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 en out vbn vdd vss
* one unit into the reference diode, cut by en
XMunit unit vbn vss vss sg13_hv_nmos w=10u l=1u ng=2         $ one unit, 100 uA reference
XMen ref en unit vss sg13_lv_nmos w=4u l=0.13u ng=2          $ cuts the reference, and with it every current
XMref ref ref vdd vdd sg13_lv_pmos w=20u l=1u ng=10          $ 10 uA a 2u finger

* icp legs: 50 uA fixed plus 27, 54 and 108 uA, 10 uA per 2u finger
Xinv_i0 icp0_n icp0 vdd vss sg13g2_inv_1
Xinv_i1 icp1_n icp1 vdd vss sg13g2_inv_1
Xinv_i2 icp2_n icp2 vdd vss sg13g2_inv_1
XMl5 l5 ref vdd vdd sg13_lv_pmos w=10u l=1u ng=5             $ 50 uA
XMs5 sum vss l5 vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ always on, matches the other legs' drop
XMl0 l0 ref vdd vdd sg13_lv_pmos w=5.4u l=1u ng=3            $ 27 uA
XMs0 sum icp0_n l0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl1 l1 ref vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6           $ 54 uA
XMs1 sum icp1_n l1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl2 l2 ref vdd vdd sg13_lv_pmos w=21.6u l=1u ng=12          $ 108 uA
XMs2 sum icp2_n l2 vdd sg13_lv_pmos w=4u l=0.13u ng=2

* Icp master and its copies
XMmaster sum sum vss vss sg13_lv_nmos w=40u l=2u ng=8        $ Vgs near 0.55 V, close to the output's drain level
XMsink sd sum vss vss sg13_lv_nmos w=40u l=2u ng=8           $ down current
XMcopy pu sum vss vss sg13_lv_nmos w=40u l=2u ng=8           $ feeds the up diode
XMpdiode pu pu vdd vdd sg13_lv_pmos w=80u l=1u ng=16         $ Vdsat under 0.25 V at 240 uA
XMsource su pu vdd vdd sg13_lv_pmos w=80u l=1u ng=16         $ up current

* steering: both halves always run, into out or into the dump node
Xinv_up up_n up vdd vss sg13g2_inv_2
Xinv_dn dn_n dn vdd vss sg13g2_inv_2
XMup_on out up_n su vdd sg13_lv_pmos w=12u l=0.13u ng=4      $ about 25 mV drop at 240 uA
XMup_off dump up su vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMdn_on out dn sd vss sg13_lv_nmos w=6u l=0.13u ng=2         $ about 20 mV drop at 240 uA
XMdn_off dump dn_n sd vss sg13_lv_nmos w=6u l=0.13u ng=2

* Trim, offset binary. The source DAC (code steps) and the fixed sink (32 steps)
* reach out only in the reset overlap, so code 32 is no trim. A step is
* 0.14/32 of Icp.
Xinv_t0 trim0_n trim0 vdd vss sg13g2_inv_1
Xinv_t1 trim1_n trim1 vdd vss sg13g2_inv_1
Xinv_t2 trim2_n trim2 vdd vss sg13g2_inv_1
Xinv_t3 trim3_n trim3 vdd vss sg13g2_inv_1
Xinv_t4 trim4_n trim4 vdd vss sg13g2_inv_1
Xinv_t5 trim5_n trim5 vdd vss sg13g2_inv_1
XMt0 t0 pu vdd vdd sg13_lv_pmos w=0.35u l=1u ng=1            $ one step, 0.14/32 of the up diode
XMt1 t1 pu vdd vdd sg13_lv_pmos w=0.7u l=1u ng=2
XMt2 t2 pu vdd vdd sg13_lv_pmos w=1.4u l=1u ng=4
XMt3 t3 pu vdd vdd sg13_lv_pmos w=2.8u l=1u ng=8
XMt4 t4 pu vdd vdd sg13_lv_pmos w=5.6u l=1u ng=16
XMt5 t5 pu vdd vdd sg13_lv_pmos w=11.2u l=1u ng=32
XMts0 tsrc trim0_n t0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts1 tsrc trim1_n t1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts2 tsrc trim2_n t2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts3 tsrc trim3_n t3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts4 tsrc trim4_n t4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMts5 tsrc trim5_n t5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtsink tsnk sum vss vss sg13_lv_nmos w=5.6u l=2u ng=1       $ 32 steps, 0.14 of the master

Xboth both_n up dn vdd vss sg13g2_nand2_2
Xinv_both both both_n vdd vss sg13g2_inv_2
XMtsrc_on out both_n tsrc vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtsrc_off dump both tsrc vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtsnk_on out both tsnk vss sg13_lv_nmos w=1u l=0.13u ng=1
XMtsnk_off dump both_n tsnk vss sg13_lv_nmos w=1u l=0.13u ng=1

* dump node near the middle of the vctrl window, 1 kohm Thevenin
XRdump_hi vdd dump vss rppd w=1u l=8.1u b=0                  $ 2.1 kohm
XRdump_lo dump dump_b vss rppd w=1u l=7.3u b=0               $ 1.9 kohm
XMdump_en dump_b en vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ no divider current while en is low
.ends cp
