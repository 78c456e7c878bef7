model pump: detector cells, PFD, charge pump and filter, with vctrl free on its V-to-I converter
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@
* kit cells that parent cells use by name; repeated definitions are ignored
.include @STDCELLS@
@PARENTS@

.options method=@METHOD@ reltol=@RELTOL@ rshunt=1e10 gmin=1e-10 abstol=1e-12

* The operating point ends in NaN in the detector cells' translators unless the
* CML inputs start at 0 V and the bias cell gets these guesses. A cold start
* instead leaves the pump's replica loop 80 ns to settle, and every icp code
* moves it again, so each code gets its own run from its own operating point.
* Where this start fails, the fit starts the reference pair at 2.5 V instead.
.nodeset v(vctrl)=@VCTRL@ v(vbn)=1.05 v(xbias.vref)=0.97 v(xbias.pg)=1.95 v(xbias.x)=1.99 v(xbias.rep)=1.03 v(xbias.src)=0.17

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}

* bias cell, awake
Vstandby standby 0 0
Xbias standby vbn vdd33 vdd 0 bias

* Ring and reference pairs behind their drivers' load resistance, into the rest of their fan-out,
* select through 50 ohm; each with the wire of its net
@CML_SOURCES@
Rref_p ref_src_p ref_p @REF_OHMS@
Rref_n ref_src_n ref_n @REF_OHMS@
Rfb_p fb_src_p fb_p @FB_OHMS@
Rfb_n fb_src_n fb_n @FB_OHMS@
Rsel_p sel_src_p sel_p 50
Rsel_n sel_src_n sel_n 50
Cfan_ref_p ref_p 0 @REF_LOAD@
Cfan_ref_n ref_n 0 @REF_LOAD@
Cfan_fb_p fb_p 0 @FB_LOAD@
Cfan_fb_n fb_n 0 @FB_LOAD@
Cw_ref_p ref_p 0 @WIRE@
Cw_ref_n ref_n 0 @WIRE@
Cw_fb_p fb_p 0 @WIRE@
Cw_fb_n fb_n 0 @WIRE@
Cw_sel_p sel_p 0 10f
Cw_sel_n sel_n 0 10f

* codes through 1 kohm
@CODE_SOURCES@

* detector inputs as in the top cell
Xtie open_p open_n vbn vdd33 0 cml_tie
Xinr ref_p ref_n open_p open_n ref_pfd vbn vdd33 vdd 0 pfd_in
Xinf fb_p fb_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
Cw_ref_pfd ref_pfd 0 5f
Cw_fb_pfd fb_pfd 0 5f

* detector, pump and filter
Vpump_en pump_en_src 0 {vdd}
Rpump_en pump_en_src pump_en 1k
* skip holds the detector in reset until the inputs have risen to their levels
Vskip skip_src 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
Rskip skip_src skip 1k
Xsel_buf sel_p sel_n selb_p selb_n vbn vdd33 0 cml_buf
Xsel_cmos selb_p selb_n sel_cmos vbn vdd33 vdd 0 cml2cmos
Cw_sel_cmos sel_cmos 0 5f
Xpfd ref_pfd fb_pfd sel_cmos pump_en skip up dn vdd 0 pfd
Cw_up up 0 5f
Cw_dn dn 0 5f
Xcp up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 pump_en pump vbn vdd 0 cp
Cw_pump pump 0 5f
Vlow low 0 0
Xflt vctrl pump low low low low low low low low vdd 0 cfilt
Cw_vctrl vctrl 0 5f

* the V-to-I converter loads vctrl, its output into a tail diode
Xvtoi vctrl itail vdd vbn vdd33 vdd 0 vtoi
XMtail_diode itail itail 0 0 sg13_hv_nmos w=7u l=0.7u ng=2

* vctrl set through @SET_OHMS@ ohm, so it moves freely during an event as in the loop
Vset vctrl_set 0 @VCTRL@
Rset vctrl vctrl_set @SET_OHMS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* charge per event, one run a code and vctrl from its own operating point
@RUNS@
quit
.endc
.end
