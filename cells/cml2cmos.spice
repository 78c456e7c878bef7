* collector-level CML to 1.2 V CMOS
.subckt cml2cmos in_p in_n out vbn vdd33 vdd vss
* thick-oxide followers
XMfp vdd33 in_p sp vss sg13_hv_nmos w=10u l=0.45u ng=2     $ short l, low input load on the CML net
XMfn vdd33 in_n sn vss sg13_hv_nmos w=10u l=0.45u ng=2
XMsp sp vbn vss vss sg13_hv_nmos w=20u l=1u ng=4           $ 2 units, so the falling side slews
XMsn sn vbn vss vss sg13_hv_nmos w=20u l=1u ng=4

* The divider halves the follower level (about 1.5 V at slow) before any thin
* gate sees it. The caps across the upper legs keep its edges sharp. Its lower
* legs go straight to vss, so with vbn at 0 (power-up, standby) the followers
* carry the divider current alone and lp/ln stay below the thin-gate limit. A
* switch in the lower legs let them float up to 2.3 V.
XR1p sp lp vss rppd w=1u l=38.5u b=0                       $ 10 kohm
XR1n sn ln vss rppd w=1u l=38.5u b=0
XCp sp lp cap_cmim w=4u l=4u                               $ 24 fF, overcompensates the lower leg
XCn sn ln cap_cmim w=4u l=4u
XR2p lp vss vss rppd w=1u l=38.5u b=0                      $ 10 kohm, ratio 0.5 lifts the first tail to 0.21 V at slow
XR2n ln vss vss rppd w=1u l=38.5u b=0

* first gain stage
XM1 an lp tail vss sg13_lv_nmos w=10u l=0.13u ng=2         $ wide, switches on 100 mV
XM2 ap ln tail vss sg13_lv_nmos w=10u l=0.13u ng=2
XMt tail vbn vss vss sg13_hv_nmos w=80u l=1u ng=16         $ 8 units
XRap vdd ap vss rppd w=2u l=5.8u b=0                       $ 750 ohm, same 0.6 V swing at twice the bandwidth
XRan vdd an vss rppd w=2u l=5.8u b=0

* second stage with mirror load
XM5 mirror ap tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2     $ small gates on the first stage's outputs
XM6 o1 an tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMt2 tail2 vbn vss vss sg13_hv_nmos w=60u l=1u ng=12       $ 6 units
XM3 mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM4 o1 mirror vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3      $ 1.5 times XM3, so o1 rises before the first stage has fully switched

* The first inverter trips near 0.45 V instead of half the supply, so a short
* pulse that lifts o1 only part of the way still flips it. o1 rests near 0.15 V
* at slow, well below that.
XMdetect ob o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1     $ strong, sets the low trip point
XMrelease ob o1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ weak, only restores ob between pulses
Xinv2 out ob vdd vss sg13g2_inv_2                          $ drives a flip-flop clock and wire
.ends cml2cmos
