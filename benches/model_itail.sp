model tail current: the V-to-I's output into the delay line over vctrl
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@
@PARENTS@

.options rshunt=1e10 gmin=1e-10 abstol=1e-12
.nodeset v(vbn)=1.05 v(xbias.vref)=0.97 v(xbias.pg)=1.95 v(xbias.x)=1.99 v(xbias.rep)=1.03 v(xbias.src)=0.17
.nodeset v(itail)=1.2 v(xdl.vgate)=2.0 v(xvtoi.sum)=1.8 v(xvtoi.shifted)=1.6

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}

* bias cell, awake
Vstandby standby 0 0
Xbias standby vbn vdd33 vdd 0 bias

* V-to-I into the delay line, whose input is held at one CML level
Vctrlsrc vctrl 0 0.575
Ven en 0 {vdd}
Xvtoi vctrl itail_out en vbn vdd33 vdd 0 vtoi
Vitail itail_out itail 0
Vin_p in_p_src 0 {vdd33}
Vin_n in_n_src 0 {vdd33-0.3}
Rin_p in_p_src in_p 50
Rin_n in_n_src in_n 50
Xdl in_p in_n out_p out_n tap2_p tap2_n itail 0 0 0 0 vbn vdd33 vdd 0 dline

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vctrlsrc @START@ @STOP@ @STEP@
let itail_a = i(vitail)
wrdata itail.txt itail_a
quit
.endc
.end
