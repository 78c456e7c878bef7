* CML AND gate, y = a and b
.subckt cml_and a_p a_n b_p b_n y_p y_n vbn vdd33 vss
* 1 kohm loads for 300 mV at 300 uA
XRp vdd33 y_p vss rppd w=1u l=3.6u b=0
XRn vdd33 y_n vss rppd w=1u l=3.6u b=0

* upper pair at collector level
XQap y_n a_p upper vss npn13G2 Nx=1
XQan y_p a_n upper vss npn13G2 Nx=1

* The b_n branch goes through a cascode with its base at vdd33, because a
* lower collector tied straight to y_p would see two Vbe (1.9 V cold).
XQc y_p vdd33 cascode vss npn13G2 Nx=1

* lower pair at follower level
XQbp upper b_p tail vss npn13G2 Nx=1
XQbn cascode b_n tail vss npn13G2 Nx=1

* tail, 3 units
XMt tail vbn vss vss sg13_hv_nmos w=30u l=1u ng=6
.ends cml_and
