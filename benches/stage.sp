stage ring: the band bench's ring at its fastest and slowest points, with the stage under test in every position
* The fields between at-signs are filled in by python/foydl/stage.py.
.include @HEADER@
.include @CELLS@
.include @STDCELLS@
@PARENTS@
.include @RING@

* options and nodesets of the fit's ring deck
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

* controls through 1 kohm
Vctrlsrc vctrl_src 0 0.575
Rctrl vctrl_src vctrl 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vband3 band3_src 0 0
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k

* reference and select held low
Vrefin_p refin_p_src 0 {vdd33-0.3}
Vrefin_n refin_n_src 0 {vdd33}
Vselin_p selin_p_src 0 {vdd33-0.3}
Vselin_n selin_n_src 0 {vdd33}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Each point starts from its own operating point. A run writes its table only when
* its period came within the estimate's span, so a table on disk is a settled run.
set estimate = @ESTIMATE@
@RUNS@

rusage time
quit
.endc
.end
