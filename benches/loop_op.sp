loop start: the pump's slow nodes at the lock vctrl, pump off
* The fields between at-signs are filled in by python/foydl/transistor_loop.py.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

.options rshunt=1e10 gmin=1e-10 abstol=1e-12
.nodeset v(vbn)=1.05 v(xbias.vref)=0.97 v(xbias.pg)=1.95 v(xbias.x)=1.99 v(xbias.rep)=1.03 v(xbias.src)=0.17

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}

* bias cell, awake
Vstandby standby 0 0
Xbias standby vbn vdd33 vdd 0 bias

* pump at the run's codes with pump_en low, its output held at the lock vctrl
Vhigh high 0 {vdd}
Vlow low 0 0
Xcp low low @ICP_BITS@ @TRIM_BITS@ low pump vbn vdd 0 cp
Vhold pump 0 @VCTRL@

.control
op
echo "op match $&v(xcp.match)"
echo "op dump $&v(xcp.dump)"
quit
.endc
.end
