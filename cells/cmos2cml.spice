* reference from 1.2 V CMOS to collector-level CML
.subckt cmos2cml in out_p out_n vbn vdd33 vdd vss

* complementary drive, two stages on each side
XPA1 a1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XNA1 a1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPA2 on_n a1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XNA2 on_n a1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XPT b1 vss in vdd sg13_lv_pmos w=4u l=0.13u ng=2                 $ always-on pass gate matches one inverter
XNT b1 vdd in vss sg13_lv_nmos w=2u l=0.13u ng=1
XPB2 on_p b1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XNB2 on_p b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* level shift: thin-oxide switch under an sg13_hv unit array, HBT cascode above
XSP sp on_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XSN sn on_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XIP ep vbn sp vss sg13_hv_nmos w=60u l=1u ng=12                  $ 6 units
XIN en vbn sn vss sg13_hv_nmos w=60u l=1u ng=12
XKP ep vbn vss vss sg13_hv_nmos w=10u l=1u ng=2                  $ keep-alive unit
XKN en vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
XQP shift_p vcas ep vss npn13G2 Nx=1
XQN shift_n vcas en vss npn13G2 Nx=1
XRC vdd33 vcas vss rppd w=1u l=15u b=0                          $ vcas at vdd33 - 0.4 V, keeps Vce under 1.3 V
XIC vcas vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
XCC vcas vdd33 cap_cmim w=18u l=18u
XRSP vdd33 shift_p vss rppd w=1u l=2.35u b=0                     $ 0.4 V switched, overdrives the output pair
XRSN vdd33 shift_n vss rppd w=1u l=2.35u b=0

* output pair, the shifted edges are too slow for the fan-out
XQ1 out_n shift_p tail vss npn13G2 Nx=1
XQ2 out_p shift_n tail vss npn13G2 Nx=1
XIT tail vbn vss vss sg13_hv_nmos w=150u l=1u ng=30              $ 15 units
XRP vdd33 out_p vss rppd w=3u l=1.75u b=0                        $ 0.3 V at 1.5 mA
XRN vdd33 out_n vss rppd w=3u l=1.75u b=0
.ends
