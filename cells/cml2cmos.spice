* collector-level CML to 1.2 V CMOS
.subckt cml2cmos in_p in_n out vbn vdd33 vdd vss
* thick-oxide followers
XMfp vdd33 in_p sp vss sg13_hv_nmos w=10u l=0.45u ng=2     $ short l, low input load on the CML net
XMfn vdd33 in_n sn vss sg13_hv_nmos w=10u l=0.45u ng=2
XMsp sp vbn vss vss sg13_hv_nmos w=20u l=1u ng=4           $ 2 units, so the falling side slews
XMsn sn vbn vss vss sg13_hv_nmos w=20u l=1u ng=4

* The divider brings the follower level (about 1.8 V) down to 0.8 V before
* any thin gate sees it. The caps across the upper legs keep its edges sharp.
* Its lower legs go straight to vss, so with vbn at 0 (power-up, standby) the
* followers carry the divider current alone and lp/ln settle below 0.9 V. A
* switch in the lower legs let them float up to 2.3 V.
XR1p sp lp vss rppd w=1u l=38.5u b=0                       $ 10 kohm
XR1n sn ln vss rppd w=1u l=38.5u b=0
XCp sp lp cap_cmim w=4u l=4u                               $ 24 fF, overcompensates the 7 kohm leg
XCn sn ln cap_cmim w=4u l=4u
XR2p lp vss vss rppd w=1u l=27u b=0                        $ 7 kohm, ratio 0.41
XR2n ln vss vss rppd w=1u l=27u b=0

* first gain stage
XM1 an lp tail vss sg13_lv_nmos w=10u l=0.13u ng=2         $ wide, switches on 100 mV
XM2 ap ln tail vss sg13_lv_nmos w=10u l=0.13u ng=2
XMt tail vbn vss vss sg13_hv_nmos w=40u l=1u ng=8          $ 4 units
XRap vdd ap vss rppd w=1u l=5.8u b=0                       $ 1.5 kohm, keeps the next tail above 0.2 V
XRan vdd an vss rppd w=1u l=5.8u b=0

* second stage with mirror load
XM5 mirror ap tail2 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM6 o1 an tail2 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMt2 tail2 vbn vss vss sg13_hv_nmos w=30u l=1u ng=6        $ 3 units
XM3 mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XM4 o1 mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

Xinv1 ob o1 vdd vss sg13g2_inv_1                           $ small, light load on o1
Xinv2 out ob vdd vss sg13g2_inv_2                          $ drives a flip-flop clock and wire
.ends cml2cmos
