* detector input: translated (d and g), stretched by about 0.5 ns
.subckt pfd_in d_p d_n g_p g_n out vbn vdd33 vdd vss
Xfollow g_p g_n gf_p gf_n vbn vdd33 vss cml_ef

* Gate, y = d and g, as cml_and with 400 mV swing and half its load. With
* cml_and's 300 mV behind 1 kohm a 100 ps pulse came out 3 ps late at tt, and
* every edge 16 ps later.
XRp vdd33 y_p vss rppd w=1u l=1.7u b=0                       $ 500 ohm, 400 mV at 800 uA
XRn vdd33 y_n vss rppd w=1u l=1.7u b=0
XQap y_n d_p upper vss npn13G2 Nx=1                          $ 9.5 fF on fb at tt, 1.3 fF over cml_and
XQan y_p d_n upper vss npn13G2 Nx=1
XQc y_p vdd33 cascode vss npn13G2 Nx=1                       $ keeps the lower collector off y_p
XQbp upper gf_p tail vss npn13G2 Nx=1
XQbn cascode gf_n tail vss npn13G2 Nx=1
XMt tail vbn vss vss sg13_hv_nmos w=80u l=1u ng=16           $ 8 units

Xtranslate y_p y_n x vbn vdd33 vdd vss cml2cmos

* Stretcher. out rises through the nand as soon as x does, and hold falls with
* it, so the width of x never reaches the rising edge. The resistor then
* recharges hold and ends the pulse about 0.5 ns after x has fallen. hold must
* be full again before the next edge, because a partly charged hold moved the
* edge by 3 ps after a 2.5 ns pulse.
Xinvert x_n x vdd vss sg13g2_inv_1
XMpull hold x vss vss sg13_lv_nmos w=2u l=0.13u ng=1          $ empties hold in about 20 ps
XRrecharge vdd hold vss rppd w=0.5u l=38.5u b=0              $ 20 kohm, about 0.5 ns with hold's 25 fF
XChold hold vss cap_cmim w=3.6u l=3.6u                       $ 19 fF
Xdrive out x_n hold vdd vss sg13g2_nand2_2
.ends pfd_in
