* constant-gm bias, vbn for the unit tail of 100 uA
.subckt bias standby vbn vdd33 vdd vss

* standby level shift to vdd33
XIS standby_n standby vdd vss sg13g2_inv_1
XNS1 stb_hn standby vss vss sg13_hv_nmos w=2u l=0.45u ng=1      $ strong enough at a 1.14 V gate
XNS2 stb_h standby_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XPS1 stb_hn stb_h vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u ng=1    $ weak, loses to the 1.14 V pull-down
XPS2 stb_h stb_hn vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u ng=1

* core
XM1 vbn vbn vss vss sg13_hv_nmos w=20u l=1u ng=4               $ two units, 200 uA for a faster wake
XM2 pg vbn src vss sg13_hv_nmos w=80u l=1u ng=16               $ K = 4
XR1 src vss vss rppd w=1u l=3.3u b=0                           $ sets 100 uA a unit at tt
XP1 vbn pg vdd33 vdd33 sg13_hv_pmos w=40u l=2u ng=8            $ long to keep mirror CLM low
XP2 pg pg vdd33 vdd33 sg13_hv_pmos w=40u l=2u ng=8

* start-up
XPU start stb_h vdd33 vdd33 sg13_hv_pmos w=0.5u l=20u ng=1     $ a few uA
XNU start vbn vss vss sg13_hv_nmos w=1u l=2u ng=1                 $ 1/20 unit, lets go near 60 % of the unit current
XNX start standby vss vss sg13_hv_nmos w=1u l=0.45u ng=1        $ holds the kick off in standby
XNK pg start vbn vss sg13_hv_nmos w=2u l=0.45u ng=1             $ kick, mA-scale while start is high

* standby clamps
XPO pg stb_hn vdd33 vdd33 sg13_hv_pmos w=4u l=0.45u ng=1        $ overrides the mirror diode
XNO vbn standby vss vss sg13_hv_nmos w=4u l=0.45u ng=1          $ drains the decoupling in a few ns

* vbn decoupling, 2.5 pF beside about 5 pF of tail gates
XC1 vbn vss cap_cmim w=41u l=41u
.ends
