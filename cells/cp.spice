* current-steering charge pump with replica-matched sink, dump buffer and overlap trim
.subckt cp up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 en out vbn vdd vss

* reference from the bias unit, never cut so the mirrors stay settled
XMunit ref vbn vss vss sg13_hv_nmos w=10u l=1u ng=2           $ one unit, 100 uA
XMref ref ref vdd vdd sg13_lv_pmos w=20u l=1u ng=10           $ 10 uA a 2u finger

* icp thermometer, code k turns on legs 1 to k
Xth1 th1_n icp0 icp1 icp2 vdd vss sg13g2_nor3_1
Xth2 th2_n icp1 icp2 vdd vss sg13g2_nor2_1
Xth3 th3_n icp0 icp1 icp2 vdd vss sg13g2_a21oi_1
Xth4 th4_n icp2 vdd vss sg13g2_inv_1
Xth5 th5_n icp0 icp1 icp2 vdd vss sg13g2_o21ai_1
Xth6 th6_n icp1 icp2 vdd vss sg13g2_nand2_1
Xth7 th7_n icp0 icp1 icp2 vdd vss sg13g2_nand3_1

* Legs at 5 uA/um, each adding 0.245 of the total below it, so code k gives
* 50 uA times 1.245 to the k: 50, 62, 78, 96, 120, 150, 186 and 232 uA.
XMl0 l0 ref vdd vdd sg13_lv_pmos w=10u l=1u ng=5              $ 50 uA
XMs0 sum vss l0 vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ always on, same drop as the switched legs
XMl1 l1 ref vdd vdd sg13_lv_pmos w=2.45u l=1u ng=1            $ 12.2 uA
XMs1 sum th1_n l1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl2 l2 ref vdd vdd sg13_lv_pmos w=3.05u l=1u ng=2            $ 15.2 uA
XMs2 sum th2_n l2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl3 l3 ref vdd vdd sg13_lv_pmos w=3.8u l=1u ng=2             $ 19.0 uA
XMs3 sum th3_n l3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl4 l4 ref vdd vdd sg13_lv_pmos w=4.73u l=1u ng=2            $ 23.6 uA
XMs4 sum th4_n l4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl5 l5 ref vdd vdd sg13_lv_pmos w=5.89u l=1u ng=3            $ 29.4 uA
XMs5 sum th5_n l5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMl6 l6 ref vdd vdd sg13_lv_pmos w=7.33u l=1u ng=4            $ 36.6 uA
XMs6 sum th6_n l6 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMl7 l7 ref vdd vdd sg13_lv_pmos w=9.12u l=1u ng=5            $ 45.6 uA
XMs7 sum th7_n l7 vdd sg13_lv_pmos w=4u l=0.13u ng=2

* Icp master, up source and the fixed share of the sink
XMmaster sum sum vss vss sg13_lv_nmos w=40u l=2u ng=8         $ Vgs 0.40 V at 130 uA
XMcopy pd sum vss vss sg13_lv_nmos w=40u l=2u ng=8            $ feeds the up diode
XMpdiode pd pd vdd vdd sg13_lv_pmos w=80u l=1u ng=16          $ 3 uA/um at 240 uA, moderate inversion
XMsource su pd vdd vdd sg13_lv_pmos w=80u l=1u ng=16          $ up current
XMsink sd sum vss vss sg13_lv_nmos w=32u l=2u ng=8            $ 80 % of the down current

* The rest of the down current comes from a thick-oxide device whose gate the
* replica loop sets. Its gate then sits at 0.7 to 1 V, inside the range of an
* NMOS-input amplifier whose inputs are at vctrl.
XMadjust sd match vss vss sg13_hv_nmos w=32u l=1u ng=8        $ about 20 %, room for plus and minus 15 %
Cw_su su vss 5f
Cw_sd sd vss 5f

* Replica of one leg at a quarter scale, both switches on. The loop drives its
* middle node to out, so the up and down currents are equal at vctrl.
XMr_source r_su pd vdd vdd sg13_lv_pmos w=20u l=1u ng=4          $ a quarter of each device, same fingers
XMr_up r_mid vss r_su vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMr_dn r_mid vdd r_sd vss sg13_lv_nmos w=2u l=0.13u ng=1
XMr_sink r_sd sum vss vss sg13_lv_nmos w=8u l=2u ng=2
XMr_adjust r_sd match vss vss sg13_hv_nmos w=8u l=1u ng=2

* amplifier tails
XMtail_ref nb ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2         $ 20 uA
XMnb nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2

* Replica amplifier, one stage into 1 pF on match. r_mid drives the diode
* side, so a rise of r_mid lifts match and the sink pulls r_mid back down. The
* resistor to dump lowers the gain at r_mid, which keeps the loop stable with
* a single pole on match.
XMr_tail r_tail nb vss vss sg13_lv_nmos w=16u l=2u ng=4       $ 40 uA, match settles about 40 ns after power-up
XMr_in_mid r_diode r_mid r_tail vss sg13_lv_nmos w=10u l=1u ng=2 $ weak inversion, works down to 0.35 V in
XMr_in_out match out r_tail vss sg13_lv_nmos w=10u l=1u ng=2
XMr_load_d r_diode r_diode vdd vdd sg13_lv_pmos w=5u l=1u ng=1   $ 20 uA a side, r_diode about 0.6 V
XMr_load_o match r_diode vdd vdd sg13_lv_pmos w=5u l=1u ng=1
XCmatch match vss cap_cmim w=26u l=26u                       $ 1 pF, the dominant pole
XRr_load r_mid dump vss rppd w=1u l=38u b=0                   $ 10 kohm, no current at balance
Cw_match match vss 10f

* Dump buffer, one stage in unity gain with its pole on the dump capacitor.
* Its tail covers the 80 uA that the trim moves through dump during the
* overlap at icp code 7.
XMd_tail d_tail nb vss vss sg13_lv_nmos w=80u l=2u ng=20      $ 200 uA, 1/gm near 0.4 kohm in unity gain
XMd_in_out d_diode out d_tail vss sg13_lv_nmos w=80u l=1u ng=16  $ weak inversion, works down to 0.35 V in
XMd_in_dump dump dump d_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMd_load_d d_diode d_diode vdd vdd sg13_lv_pmos w=40u l=1u ng=8  $ weak inversion, leaves the pair 0.15 V at 0.8 V in
XMd_load_o dump d_diode vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XCdump dump vss cap_cmim w=26u l=26u                          $ 1 pF takes a 24 fC edge with 25 mV
Cw_dump dump vss 10f

* Switch drive. Each pair gets its true and complement gates from one node, one
* through an inverter and one through an always-on transmission gate, so both
* arrive together. The last stage is skewed so that the pair crosses with both
* switches on: fast fall for the PMOS pairs, fast rise for the NMOS pairs.
* Every pair starts its pulse on the transmission-gate path and ends it on the
* inverter path. The NMOS pairs take one more inverter on each path for that,
* so a delay difference between the two paths stretches up and dn alike and
* leaves no net charge.
Xand_up up_g up en vdd vss sg13g2_and2_1
Xand_dn dn_g dn en vdd vss sg13g2_and2_1
Xand_both both_g up_g dn_g vdd vss sg13g2_and2_1

* up pair
Xinv_up up_a up_g vdd vss sg13g2_inv_1
XMtg_up_n up_g vdd up_b vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ the inv_1 devices, close to its delay
XMtg_up_p up_g vss up_b vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMuf_n up_off_g up_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ strong fall, weak rise: both PMOS on at the crossing
XMuf_p up_off_g up_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMun_n up_on_g up_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMun_p up_on_g up_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMup_on out up_on_g su vdd sg13_lv_pmos w=24u l=0.13u ng=8    $ 75 mV drop at 130 uA, body at vdd
XMup_off dump up_off_g su vdd sg13_lv_pmos w=24u l=0.13u ng=8

* The on-switch gates carry a MOS capacitor to the rail that slows their
* edges. With fast edges alone the current moved from the dump switch to the
* out switch at a point that followed su and sd, so the charge at zero error
* rose with vctrl.
XMup_load vdd up_on_g vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  $ half of up_on's gate

* dn pair
Xinv_dn dn_a dn_g vdd vss sg13g2_inv_1
XMtg_dn_n dn_g vdd dn_b vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMtg_dn_p dn_g vss dn_b vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
Xinv_dn_b dn_c dn_b vdd vss sg13g2_inv_1
Xinv_dn_a dn_d dn_a vdd vss sg13g2_inv_1
XMdn_n dn_on_g dn_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn_p dn_on_g dn_c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    $ strong rise, weak fall: both NMOS on at the crossing
XMdf_n dn_off_g dn_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdf_p dn_off_g dn_d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMdn_on out dn_on_g sd vss sg13_lv_nmos w=8u l=0.13u ng=4     $ 60 mV drop at 130 uA
XMdn_off dump dn_off_g sd vss sg13_lv_nmos w=8u l=0.13u ng=4
XMdn_load vss dn_on_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ half of dn_on's gate

* trim pairs, on only while up and dn overlap
Xinv_both both_a both_g vdd vss sg13g2_inv_1
XMtg_both_n both_g vdd both_b vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMtg_both_p both_g vss both_b vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMbf_n ts_off_g both_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbf_p ts_off_g both_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMbn_n ts_on_g both_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbn_p ts_on_g both_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xinv_both_b both_c both_b vdd vss sg13g2_inv_1
Xinv_both_a both_d both_a vdd vss sg13g2_inv_1
XMbk_n tk_on_g both_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbk_p tk_on_g both_c vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMbkf_n tk_off_g both_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbkf_p tk_off_g both_d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMts_on out ts_on_g tsrc vdd sg13_lv_pmos w=4u l=0.13u ng=1    $ carries up to 127 units, 159 uA at icp code 7
XMts_off dump ts_off_g tsrc vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMtk_on out tk_on_g tsnk vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 63 units, 79 uA at icp code 7
XMtk_off dump tk_off_g tsnk vss sg13_lv_nmos w=2u l=0.13u ng=1


* Trim source, 127 units less the code, against a fixed sink of 63 units, so
* code 64 is no trim and a higher code moves the balance later. A unit is
* 0.53 % of the up current.
XMt0 t0 pd vdd vdd sg13_lv_pmos w=0.42u l=1u ng=1            $ one unit, the up source's length
XMt1 t1 pd vdd vdd sg13_lv_pmos w=0.84u l=1u ng=2
XMt2 t2 pd vdd vdd sg13_lv_pmos w=1.68u l=1u ng=4
XMt3 t3 pd vdd vdd sg13_lv_pmos w=3.36u l=1u ng=8
XMt4 t4 pd vdd vdd sg13_lv_pmos w=6.72u l=1u ng=16
XMt5 t5 pd vdd vdd sg13_lv_pmos w=13.44u l=1u ng=32
XMt6 t6 pd vdd vdd sg13_lv_pmos w=26.88u l=1u ng=64
XMts0 tsrc trim0 t0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts1 tsrc trim1 t1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts2 tsrc trim2 t2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts3 tsrc trim3 t3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMts4 tsrc trim4 t4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMts5 tsrc trim5 t5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMts6 tsrc trim6 t6 vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ switch widths follow the bit's current
XMtk_fixed tsnk sum vss vss sg13_lv_nmos w=10.5u l=2u ng=2   $ 63 units, same 80/20 split as the sink
XMtk_adjust tsnk match vss vss sg13_hv_nmos w=10.5u l=1u ng=2

* The units that a code turns off run into dump, and a copy of the trim sink
* always pulls from dump. The buffer then carries no trim current outside the
* overlap. A code-dependent current there shifts dump, which the replica reads
* through its 10 kohm, and the replica then pulls the sink against the trim.
Xinv_t0 trim0_n trim0 vdd vss sg13g2_inv_1
Xinv_t1 trim1_n trim1 vdd vss sg13g2_inv_1
Xinv_t2 trim2_n trim2 vdd vss sg13g2_inv_1
Xinv_t3 trim3_n trim3 vdd vss sg13g2_inv_1
Xinv_t4 trim4_n trim4 vdd vss sg13g2_inv_1
Xinv_t5 trim5_n trim5 vdd vss sg13g2_inv_1
Xinv_t6 trim6_n trim6 vdd vss sg13g2_inv_1
XMtd0 dump trim0_n t0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMtd1 dump trim1_n t1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMtd2 dump trim2_n t2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMtd3 dump trim3_n t3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMtd4 dump trim4_n t4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMtd5 dump trim5_n t5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtd6 dump trim6_n t6 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMkd_fixed dump sum vss vss sg13_lv_nmos w=10.5u l=2u ng=2   $ matches the 63-unit trim sink
XMkd_adjust dump match vss vss sg13_hv_nmos w=10.5u l=1u ng=2
.ends cp
