model filter: capacitance and leakage on vctrl, preset DAC end codes, static pump currents
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@

* Newton failed in every operating point of this deck at every corner, and gmin stepping
* found each, so noopiter goes straight to it and saves about 40 % of the deck's time.
.options rshunt=1e10 gmin=1e-10 abstol=1e-12 noopiter
* guesses for the bias cell, as in the pump deck
.nodeset v(vbn)=1.05 v(xbias.vref)=0.97 v(xbias.pg)=1.95 v(xbias.x)=1.99 v(xbias.rep)=1.03 v(xbias.src)=0.17

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}

* bias cell, awake
Vstandby standby 0 0
Xbias standby vbn vdd33 vdd 0 bias

* idle pump at icp 3 and trim 64, both switches off
Vhigh high 0 {vdd}
Vlow low 0 0
Xcp low low high high low low low low low low low high high pump vbn vdd 0 cp
Cw_pump pump 0 5f

* filter with its isolation closed and the preset off
Xflt vctrl pump low low low low low low low low vdd 0 cfilt
Cw_vctrl vctrl 0 5f

* vctrl held at @VCTRL@ V; its ac current gives the capacitance on the node
Vhold vctrl 0 dc @VCTRL@ ac 1

* the V-to-I converter loads vctrl, its output into a tail diode
Xvtoi vctrl itail high vbn vdd33 vdd 0 vtoi
XMtail_diode itail itail 0 0 sg13_hv_nmos w=7u l=0.7u ng=2

* pump copy for its static currents, output held at @VCTRL@ V
Vstatic_up static_up 0 0
Vstatic_dn static_dn 0 0
Vstatic_icp0 static_icp0 0 0
Vstatic_icp1 static_icp1 0 0
Vstatic_icp2 static_icp2 0 0
Xcp_static static_up static_dn static_icp0 static_icp1 static_icp2 low low low low low low high high static_out vbn vdd 0 cp
Vstatic static_out 0 @VCTRL@

* preset DAC copy for its end codes, isolation open, same load
Vdac_code dac_code_src 0 0
Rdac_code dac_code_src dac_code 1k
Xdac dac_out dac_pump dac_code dac_code dac_code dac_code dac_code dac_code high high vdd 0 cfilt
Rdac_pump dac_pump 0 1g
Xdac_load dac_out dac_itail high vbn vdd33 vdd 0 vtoi
XMdac_diode dac_itail dac_itail 0 0 sg13_hv_nmos w=7u l=0.7u ng=2

.control
op
let leak = -i(vhold)
echo "filter leak_a $&leak"
let low_v = v(dac_out)
echo "filter preset_lo_v $&low_v"
alter vdac_code dc = $&v(vdd)
op
let high_v = v(dac_out)
echo "filter preset_hi_v $&high_v"
@STATIC_RUNS@
ac lin 1 @AC_HZ@ @AC_HZ@
let cap = -imag(i(vhold)) / (2 * pi * @AC_HZ@)
echo "filter cap_f $&cap"
quit
.endc
.end
