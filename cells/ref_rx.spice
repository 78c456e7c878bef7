* reference input buffer with hysteresis
.subckt ref_rx in out vdd vss

* Every node here is held by an on device while the input edge passes. The stacked Schmitt
* trigger left its output floating inside the hysteresis and the edge lifted it above 1.32 V.

* input inverter with a weak latch
XP1 a in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2                $ trip near mid-rail, equal delays both ways
XN1 a in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPK a b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1               $ rising threshold 0.74 V at tt
XNK a b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1              $ falling threshold 0.46 V at tt
XCA vdd a vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1                $ MOS capacitor, slows the start of a's rise so b overshoots less

* edge restoring chain
XP2 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                 $ slow rise on b keeps c's overshoot small
XN2 b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP3 c b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2                 $ slow rise on c keeps out's overshoot small
XN3 c b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XP4 out c vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4              $ drives cmos2cml, div4 and wire
XN4 out c vss vss sg13_lv_nmos w=8u l=0.13u ng=2               $ low trip, turns on early in c's slow rise
.ends
