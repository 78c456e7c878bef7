* static CML high for an input that must stay open
.subckt cml_tie hi lo vbn vdd33 vss
XRhi vdd33 hi vss rppd w=1u l=1u b=0                       $ carries base current only, hi stays at vdd33
XRlo vdd33 lo vss rppd w=1u l=11.4u b=0                    $ 3 kohm
XMlo lo vbn vss vss sg13_hv_nmos w=10u l=1u ng=2           $ one unit, 300 mV across 3 kohm
.ends cml_tie
