select_gates: thin-gate voltages of the select flop's CMOS side, power-up included
.options method=trap klu gmin=1e-10 rshunt=1e10
.csparam vdd_param = {vdd}

* supplies ramped from zero in 2 ns, as in the whole deck
vdd vdd 0 pwl(0 0 2n {vdd})
vdd33 vdd33 0 pwl(0 0 2n {vdd33})
ibias vdd33 vbn_ref 100u
xbias_diode vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10

* Tap2 at 3.2 GHz with a rising edge on each reference edge, tc high around
* the tap2 fall before it. The reference edge at 25 ns comes 150 ps early, in
* the master's hold, so that cycle is a skipped injection.
vtap_p vdd33 tap_src_p pulse(0.3 0 {10n-312.5p} 25p 25p 131.25p 312.5p)
vtap_n vdd33 tap_src_n pulse(0 0.3 {10n-312.5p} 25p 25p 131.25p 312.5p)
vref_p vdd33 ref_src_p pwl(0n 0.3 10n 0.3 10.025n 0 12.5n 0 12.525n 0.3 15n 0.3 15.025n 0
+ 17.5n 0 17.525n 0.3 20n 0.3 20.025n 0 22.5n 0 22.525n 0.3 24.85n 0.3 24.875n 0 27.35n 0
+ 27.375n 0.3 30n 0.3 30.025n 0 32.5n 0 32.525n 0.3)
vref_n vdd33 ref_src_n pwl(0n 0 10n 0 10.025n 0.3 12.5n 0.3 12.525n 0 15n 0 15.025n 0.3
+ 17.5n 0.3 17.525n 0 20n 0 20.025n 0.3 22.5n 0.3 22.525n 0 24.85n 0 24.875n 0.3 27.35n 0.3
+ 27.375n 0 30n 0 30.025n 0.3 32.5n 0.3 32.525n 0)
vtc_p vdd33 tc_src_p pwl(0n 0.3 9.6n 0.3 9.625n 0 9.875n 0 9.9n 0.3 14.6n 0.3 14.625n 0
+ 14.875n 0 14.9n 0.3 19.6n 0.3 19.625n 0 19.875n 0 19.9n 0.3 24.6n 0.3 24.625n 0 24.875n 0
+ 24.9n 0.3 29.6n 0.3 29.625n 0 29.875n 0 29.9n 0.3)
vtc_n vdd33 tc_src_n pwl(0n 0 9.6n 0 9.625n 0.3 9.875n 0.3 9.9n 0 14.6n 0 14.625n 0.3
+ 14.875n 0.3 14.9n 0 19.6n 0 19.625n 0.3 19.875n 0.3 19.9n 0 24.6n 0 24.625n 0.3 24.875n 0.3
+ 24.9n 0 29.6n 0 29.625n 0.3 29.875n 0.3 29.9n 0)

* CML buffers from 50 ohm sources, wire on each net
rtap_p tap_src_p tap_in_p 50
rtap_n tap_src_n tap_in_n 50
rref_p ref_src_p ref_in_p 50
rref_n ref_src_n ref_in_n 50
rtc_p tc_src_p tc_in_p 50
rtc_n tc_src_n tc_in_n 50
xbuf_tap tap_in_p tap_in_n tapb_p tapb_n vbn vdd33 0 cml_buf
xbuf_ref ref_in_p ref_in_n ref_p ref_n vbn vdd33 0 cml_buf
xbuf_tc tc_in_p tc_in_n tc_p tc_n vbn vdd33 0 cml_buf
ctap_p tapb_p 0 10f
ctap_n tapb_n 0 10f
cref_p ref_p 0 20f
cref_n ref_n 0 20f
ctc_p tc_p 0 10f
ctc_n tc_n 0 10f

* injection and capture from logic outputs
vinj inj_src 0 pwl(0 0 6n 0 6.05n {vdd})
vcap cap_src 0 pwl(0 0 6n 0 6.05n {vdd} 21n {vdd} 21.05n 0)
xinj_drive inj_en inj_src vdd 0 sg13g2_buf_2
xcap_drive capture cap_src vdd 0 sg13g2_buf_2
cinj inj_en 0 5f
ccap capture 0 5f

xsel tc_p tc_n tapb_p tapb_n ref_p ref_n inj_en capture sel_p sel_n skipped vbn vdd33 vdd 0 select_ff
csel_p sel_p 0 10f
csel_n sel_n 0 10f
cskipped skipped 0 10f
xskip_load skipped_n skipped vdd 0 sg13g2_inv_1

.include $ROOT/cells/select_ff.spice

.control
tran 2p 36n 0 2p
let worst = 0
set worst_node = none
foreach n capture inj_en xsel.flag xsel.flag_n xsel.hold_qn xsel.ref_b xsel.ref_slow xsel.set_n xsel.xhold.clkneg xsel.xhold.clkpos xsel.xhold.net1 xsel.xhold.net2 xsel.xhold.net4 xsel.xhold.net5 xsel.xhold.net6 xsel.xout.net1 xsel.xrefc.an xsel.xrefc.ap xsel.xrefc.ln xsel.xrefc.lp xsel.xrefc.mirror xsel.xrefc.o1 xsel.xrefc.ob xsel.xset.an xsel.xset.ap xsel.xset.ln xsel.xset.lp xsel.xset.mirror xsel.xset.o1 xsel.xset.ob skipped
  let peak = vecmax(v($n))
  echo "peak $n $&peak"
  meas tran at_peak max v($n) from=0 to=36n
  if peak > worst
    let worst = peak
    set worst_node = $n
  end
end
echo "thin_gate_max_v = $&worst"
echo "worst_node $worst_node"
let skip_high = vecmax(v(skipped))
let sel_high = vecmax(v(sel_p) - v(sel_n))*1e3
echo "skipped_max_v = $&skip_high"
echo "sel_max_mv = $&sel_high"
wrdata select_waves v(xsel.ref_slow) v(xsel.ref_b) v(xsel.hold_qn) v(xsel.set_n) v(xsel.flag) v(xsel.flag_n) v(skipped) v(xsel.xhold.clkneg)
.endc
.end
