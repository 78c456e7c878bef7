* reference input buffer with hysteresis
.subckt ref_rx in out vdd vss

* Schmitt trigger
XP1 p1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2                $ 2:1 for a trip near mid-rail
XP2 trig in p1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2 trig in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPF p1 trig vss vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ sets the falling threshold
XNF n1 trig vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ sets the rising threshold

* edge restoring chain, taper of about 3
XP3 s1 trig vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1            $ light load on the trigger node
XN3 s1 trig vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XP4 s2 s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XN4 s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XP5 out s2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4             $ drives cmos2cml, div4 and wire
XN5 out s2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends
