* loop filter capacitor, isolation switch and vctrl preset DAC
.subckt cfilt vctrl pump preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso vdd vss
* 0.45 pF at 1.5 fF/um2
XC vctrl vss cap_cmim w=17.25u l=17.25u                      $ 0.45 pF

* isolation, closed while iso is low
Xinv_iso iso_n iso vdd vss sg13g2_inv_1
XMiso_n pump iso_n vctrl vss sg13_lv_nmos w=8u l=0.13u ng=2  $ about 200 ohm with the PMOS
XMiso_p pump iso vctrl vdd sg13_lv_pmos w=16u l=0.13u ng=4

* Reference taps, 0.35 V and 0.807 V at vdd = 1.2 V, on only during a preset.
* Their resistance (about 80 ohm) is kept well under the ladder's 1 kohm.
Xinv_en preset_en_n preset_en vdd vss sg13g2_inv_1
XMtop vdd preset_en_n top vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ few ohm, taps off outside a preset
XRa top high vss rppd w=4u l=1.25u b=0                       $ ratios trimmed in simulation for 0.35 and 0.81 V
XRb high low vss rppd w=4u l=2.7u b=0
XRc low vss vss rppd w=4u l=1.95u b=0

* leg drivers run between the taps
Xinv_p0 p0_n preset0 vdd vss sg13g2_inv_1
Xinv_p1 p1_n preset1 vdd vss sg13g2_inv_1
Xinv_p2 p2_n preset2 vdd vss sg13g2_inv_1
Xinv_p3 p3_n preset3 vdd vss sg13g2_inv_1
Xinv_p4 p4_n preset4 vdd vss sg13g2_inv_1
Xinv_p5 p5_n preset5 vdd vss sg13g2_inv_1
XMh0 leg0 p0_n high vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl0 leg0 p0_n low vss sg13_lv_nmos w=2u l=0.13u ng=1
XMh1 leg1 p1_n high vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl1 leg1 p1_n low vss sg13_lv_nmos w=2u l=0.13u ng=1
XMh2 leg2 p2_n high vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl2 leg2 p2_n low vss sg13_lv_nmos w=2u l=0.13u ng=1
XMh3 leg3 p3_n high vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl3 leg3 p3_n low vss sg13_lv_nmos w=2u l=0.13u ng=1
XMh4 leg4 p4_n high vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl4 leg4 p4_n low vss sg13_lv_nmos w=2u l=0.13u ng=1
XMh5 leg5 p5_n high vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMl5 leg5 p5_n low vss sg13_lv_nmos w=2u l=0.13u ng=1

* R-2R ladder, R = 1 kohm, terminated at the low tap
XRterm n0 low vss rppd w=1u l=7.7u b=0                       $ 2R = 2 kohm
XR2_0 n0 leg0 vss rppd w=1u l=7.7u b=0
XR1_0 n0 n1 vss rppd w=1u l=3.85u b=0                        $ R = 1 kohm, 0.45 pF settles in 3 ns
XR2_1 n1 leg1 vss rppd w=1u l=7.7u b=0
XR1_1 n1 n2 vss rppd w=1u l=3.85u b=0
XR2_2 n2 leg2 vss rppd w=1u l=7.7u b=0
XR1_2 n2 n3 vss rppd w=1u l=3.85u b=0
XR2_3 n3 leg3 vss rppd w=1u l=7.7u b=0
XR1_3 n3 n4 vss rppd w=1u l=3.85u b=0
XR2_4 n4 leg4 vss rppd w=1u l=7.7u b=0
XR1_4 n4 dac vss rppd w=1u l=3.85u b=0
XR2_5 dac leg5 vss rppd w=1u l=7.7u b=0

* preset switch
XMpre_n dac preset_en vctrl vss sg13_lv_nmos w=6u l=0.13u ng=2 $ small against the ladder's 1 kohm
XMpre_p dac preset_en_n vctrl vdd sg13_lv_pmos w=12u l=0.13u ng=4
.ends cfilt
