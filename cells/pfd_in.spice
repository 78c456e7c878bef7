* detector input: translated (d and g), stretched to a minimum width
.subckt pfd_in d_p d_n g_p g_n out vbn vdd33 vdd vss
Xfollow g_p g_n gf_p gf_n vbn vdd33 vss cml_ef
Xgate d_p d_n gf_p gf_n y_p y_n vbn vdd33 vss cml_and
Xtranslate y_p y_n x vbn vdd33 vdd vss cml2cmos

* Stretcher. x discharges hold at once, so the rising edge of out never depends
* on the width of x. The weak recharge then keeps out high for 0.7 to 1.3 ns.
* It has no feedback loop, which keeps the operating point unique.
XMpull hold x vss vss sg13_lv_nmos w=2u l=0.13u ng=1          $ empties hold in about 20 ps
XMrecharge hold vss vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1     $ weak, sets the stretch
XChold hold vss cap_cmim w=2.5u l=2.5u                       $ 9 fF
Xdrive out hold vdd vss sg13g2_inv_2
.ends pfd_in
