Model lag: the ring's period after a vctrl step, on the ring of the band bench at one band
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
@PARENTS@
.include @RING@

* rshunt, KLU and the nodesets as in the band bench
.options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit @OP_OPTIONS@
.include @NODESETS@

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}
Vsupmux vdd33_mux 0 {vdd33}
Vsupdl vdd33_dl 0 {vdd33}
Vsupdl12 vdd_dl 0 {vdd}
Vsupvtoi vdd33_vtoi 0 {vdd33}
Vsupvtoi12 vdd_vtoi 0 {vdd}

* vctrl steps up by @STEP_V@ V in 20 ps once the ring runs
Vctrlsrc vctrl_src 0 pwl(0 @VCTRL@ @STEP_AT@ @VCTRL@ @STEP_END@ @VCTRL_STEPPED@)
Rctrl vctrl_src vctrl 1k
Ven en 0 {vdd}
Vband0 band0 0 @BAND0@
Vband1 band1 0 @BAND1@
Vband2 band2 0 @BAND2@
Vband3 band3 0 @BAND3@

* reference and select held low
Vrefin_p refin_p_src 0 {vdd33-0.3}
Vrefin_n refin_n_src 0 {vdd33}
Vselin_p selin_p_src 0 {vdd33-0.3}
Vselin_n selin_n_src 0 {vdd33}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran @TIME_STEP@ @STOP@ 0 @TIME_STEP@
let fbd = v(fb_p) - v(fb_n)
wrdata lag.txt fbd
quit
.endc
.end
