* output clock driver, collectors drive the serializer clock input
.subckt driver in_p in_n out_p out_n vbn vdd33 vss
XQ1 out_n in_p tail vss npn13G2 Nx=4                             $ 1 mA an emitter, near peak fT
XQ2 out_p in_n tail vss npn13G2 Nx=4
XIT tail vbn vss vss sg13_hv_nmos w=400u l=1u ng=80              $ 40 units, 4 mA
XRP vdd33 out_p vss rppd w=8u l=1.7u b=0                         $ 75 ohm, 0.3 V swing
XRN vdd33 out_n vss rppd w=8u l=1.7u b=0
.ends
