detector inputs, PFD, charge pump and filter at 3.2 GHz
.include $ROOT/cells/pfd_in.spice
.options method=trap
.param off=0
.param tref=2n
.param tring=312.5p
.param icp_code_mid=2

vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
* bias stand-in, one unit into a diode
ibias vdd33 vbn 100u
xbias_diode vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* CML sources at collector level through 50 ohm, with the wire of each net
vref_p ref_src_p 0 pulse({vdd33-0.3} {vdd33} {tref} 25p 25p 2.475n 5n)
vref_n ref_src_n 0 pulse({vdd33} {vdd33-0.3} {tref} 25p 25p 2.475n 5n)
vfb_p fb_src_p 0 pulse({vdd33-0.3} {vdd33} {tref+off-6*tring} 25p 25p {tring/2-25p} {tring})
vfb_n fb_src_n 0 pulse({vdd33} {vdd33-0.3} {tref+off-6*tring} 25p 25p {tring/2-25p} {tring})
vsel_p sel_src_p 0 pulse({vdd33-0.3} {vdd33} {tref+off-40p} 25p 25p 131p 5n)
vsel_n sel_src_n 0 pulse({vdd33} {vdd33-0.3} {tref+off-40p} 25p 25p 131p 5n)
rref_p ref_src_p ref_p 50
rref_n ref_src_n ref_n 50
rfb_p fb_src_p fb_p 50
rfb_n fb_src_n fb_n 50
rsel_p sel_src_p sel_p 50
rsel_n sel_src_n sel_n 50
cref_p ref_p 0 20f
cref_n ref_n 0 20f
cfb_p fb_p 0 20f
cfb_n fb_n 0 20f
csel_p sel_p 0 10f
csel_n sel_n 0 10f

* measurement only
bref_diff ref_diff 0 v=v(ref_p)-v(ref_n)
bfb_diff fb_diff 0 v=v(fb_p)-v(fb_n)

* detector path
xtie tie_hi tie_lo vbn vdd33 0 cml_tie
xin_ref ref_p ref_n tie_hi tie_lo ref_pfd vbn vdd33 vdd 0 pfd_in
xin_fb fb_p fb_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
cref_pfd ref_pfd 0 5f
cfb_pfd fb_pfd 0 5f
ven en 0 pwl(0 0 1.5n 0 1.52n {vdd})
xpfd ref_pfd fb_pfd en up dn vdd 0 pfd
cup up 0 5f
cdn dn 0 5f

* pump at icp = 2, trim = 32, into the filter preset to code 32
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vicp2 icp2 0 0
vtrim_lo trim_lo 0 0
vtrim_hi trim_hi 0 {vdd}
xcp up dn icp0 icp1 icp2 trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi en pump vbn vdd 0 cp
vpreset_en preset_en 0 pwl(0 {vdd} 1.4n {vdd} 1.42n 0)
viso iso 0 0
xfilt vctrl pump trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi preset_en iso vdd 0 cfilt

* static pump copy for the currents, its output held mid-window
vsu static_up 0 0
vsd static_dn 0 0
vsi0 static_icp0 0 0
vsi1 static_icp1 0 {vdd}
vsi2 static_icp2 0 0
vst0 static_trim0 0 0
vst1 static_trim1 0 0
vst2 static_trim2 0 0
vst3 static_trim3 0 0
vst4 static_trim4 0 0
vst5 static_trim5 0 {vdd}
vsout static_out 0 0.575
xcp_static static_up static_dn static_icp0 static_icp1 static_icp2 static_trim0 static_trim1 static_trim2 static_trim3 static_trim4 static_trim5 vdd static_out vbn vdd 0 cp

* preset DAC copy, stepped 0, 63, 21, 42 every 4 ns
vd0 dac_b0 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n {vdd} 10n {vdd} 10.02n 0)
vd1 dac_b1 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n 0 10n 0 10.02n {vdd})
vd2 dac_b2 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n {vdd} 10n {vdd} 10.02n 0)
vd3 dac_b3 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n 0 10n 0 10.02n {vdd})
vd4 dac_b4 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n {vdd} 10n {vdd} 10.02n 0)
vd5 dac_b5 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n 0 10n 0 10.02n {vdd})
xdac dac_out dac_pump dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 vdd vdd vdd 0 cfilt

.control
set wr_singlescale

* pump currents at each icp code, output held mid-window
let code = 0
let icp_up = vector(8)
let icp_dn = vector(8)
let window = vector(4)
let trim = vector(2)
let change = vector(3)
while code < 8
  if code = 1 or code = 3 or code = 5 or code = 7
    alter vsi0 dc = 1.2
  else
    alter vsi0 dc = 0
  end
  if code = 2 or code = 3 or code = 6 or code = 7
    alter vsi1 dc = 1.2
  else
    alter vsi1 dc = 0
  end
  if code > 3
    alter vsi2 dc = 1.2
  else
    alter vsi2 dc = 0
  end
  alter vsu dc = 1.2
  alter vsd dc = 0
  op
  let icp_up[code] = i(vsout)
  alter vsu dc = 0
  alter vsd dc = 1.2
  op
  let icp_dn[code] = -i(vsout)
  let code = code + 1
end
let icp_up_ua_0 = icp_up[0]*1e6
let icp_dn_ua_0 = icp_dn[0]*1e6
echo "icp0_up_ua = $&icp_up_ua_0"
echo "icp0_dn_ua = $&icp_dn_ua_0"
let icp_up_ua_1 = icp_up[1]*1e6
let icp_dn_ua_1 = icp_dn[1]*1e6
echo "icp1_up_ua = $&icp_up_ua_1"
echo "icp1_dn_ua = $&icp_dn_ua_1"
let icp_up_ua_2 = icp_up[2]*1e6
let icp_dn_ua_2 = icp_dn[2]*1e6
echo "icp2_up_ua = $&icp_up_ua_2"
echo "icp2_dn_ua = $&icp_dn_ua_2"
let icp_up_ua_3 = icp_up[3]*1e6
let icp_dn_ua_3 = icp_dn[3]*1e6
echo "icp3_up_ua = $&icp_up_ua_3"
echo "icp3_dn_ua = $&icp_dn_ua_3"
let icp_up_ua_4 = icp_up[4]*1e6
let icp_dn_ua_4 = icp_dn[4]*1e6
echo "icp4_up_ua = $&icp_up_ua_4"
echo "icp4_dn_ua = $&icp_dn_ua_4"
let icp_up_ua_5 = icp_up[5]*1e6
let icp_dn_ua_5 = icp_dn[5]*1e6
echo "icp5_up_ua = $&icp_up_ua_5"
echo "icp5_dn_ua = $&icp_dn_ua_5"
let icp_up_ua_6 = icp_up[6]*1e6
let icp_dn_ua_6 = icp_dn[6]*1e6
echo "icp6_up_ua = $&icp_up_ua_6"
echo "icp6_dn_ua = $&icp_dn_ua_6"
let icp_up_ua_7 = icp_up[7]*1e6
let icp_dn_ua_7 = icp_dn[7]*1e6
echo "icp7_up_ua = $&icp_up_ua_7"
echo "icp7_dn_ua = $&icp_dn_ua_7"

* mismatch at the code in use, at both ends of the vctrl window
alter vsi0 dc = 0
alter vsi1 dc = 1.2
alter vsi2 dc = 0
alter vsout dc = 0.35
alter vsu dc = 1.2
alter vsd dc = 0
op
let window[0] = i(vsout)
alter vsu dc = 0
alter vsd dc = 1.2
op
let window[1] = -i(vsout)
alter vsout dc = 0.8
op
let window[3] = -i(vsout)
alter vsu dc = 1.2
alter vsd dc = 0
op
let window[2] = i(vsout)
alter vsout dc = 0.575
let mismatch = 200*(icp_up[2]-icp_dn[2])/(icp_up[2]+icp_dn[2])
let mm_low = 200*(window[0]-window[1])/(window[0]+window[1])
let mm_high = 200*(window[2]-window[3])/(window[2]+window[3])
echo "mismatch_pct = $&mismatch"
echo "mismatch_low_pct = $&mm_low"
echo "mismatch_high_pct = $&mm_high"

* trim current in the overlap, codes 0 and 63
alter vsu dc = 1.2
alter vsd dc = 1.2
foreach v vst0 vst1 vst2 vst3 vst4 vst5
  alter $v dc = 0
end
op
let trim[0] = i(vsout)
foreach v vst0 vst1 vst2 vst3 vst4 vst5
  alter $v dc = 1.2
end
op
let trim[1] = i(vsout)
let trim_step_ua = (trim[1]-trim[0])/63*1e6
let trim_range_pct = (trim[1]-trim[0])/2/icp_up[2]*100
echo "trim_step_ua = $&trim_step_ua"
echo "trim_range_pct = $&trim_range_pct"

* carried into the transient plots

* transients at -20, 0 and +20 ps of ring edge after the reference edge
foreach offset -20p 0 20p
  alterparam off = $offset
  reset
  tran 1.5p 17n
  meas tran v1 find v(vctrl) at=6.5n
  meas tran v2 find v(vctrl) at=11.5n
  meas tran v3 find v(vctrl) at=16.5n
  let dv_first = (v2-v1)*1e3
  let dv_mv = (v3-v2)*1e3
  echo "offset $offset: vctrl change in the second and third cycles (mV) $&dv_first $&dv_mv"
  if $offset = -20p
    let change[0] = dv_mv
  end
  if $offset = 20p
    let change[2] = dv_mv
  end
  if $offset = 0
    let change[1] = dv_mv
    meas tran ref_edge when v(ref_diff)=0 rise=3
    meas tran ref_out when v(ref_pfd)=0.6 rise=3
    meas tran fb_edge when v(fb_diff)=0 td=11.9n rise=1
    meas tran fb_out when v(fb_pfd)=0.6 rise=3
    meas tran fb_fall when v(fb_pfd)=0.6 fall=3
    meas tran up_rise when v(up)=0.6 rise=3
    meas tran up_fall when v(up)=0.6 fall=3
    meas tran dn_rise when v(dn)=0.6 rise=3
    meas tran dn_fall when v(dn)=0.6 fall=3
    meas tran idd avg i(vdd) from=6.5n to=16.5n
    meas tran idd33 avg i(vdd33) from=6.5n to=16.5n
    meas tran dac_0 find v(dac_out) at=1.95n
    meas tran dac_63 find v(dac_out) at=5.95n
    meas tran dac_21 find v(dac_out) at=9.95n
    meas tran dac_42 find v(dac_out) at=13.95n
    let threshold = dac_63-0.007
    meas tran dac_settle when v(dac_out)=$&threshold rise=1 td=2n
    let delay_ref = (ref_out-ref_edge)*1e12
    let delay_fb = (fb_out-fb_edge)*1e12
    let delay_diff = delay_fb-delay_ref
    let width_fb = (fb_fall-fb_out)*1e12
    let up_width = up_fall-up_rise
    let dn_width = dn_fall-dn_rise
    let overlap = up_width
    if dn_width < up_width
      let overlap = dn_width
    end
    let overlap_ns = overlap*1e9
    let trim_step_ps = (trim[1]-trim[0])/63*overlap/icp_up[2]*1e12
    let power = -(idd*mean(v(vdd))+idd33*mean(v(vdd33)))*1e3
    let dac_settle_ns = (dac_settle-2.01n)*1e9
    echo "delay_ref_ps = $&delay_ref"
    echo "delay_fb_ps = $&delay_fb"
    echo "delay_diff_ps = $&delay_diff"
    echo "width_fb_ps = $&width_fb"
    echo "overlap_ns = $&overlap_ns"
    echo "trim_step_ps = $&trim_step_ps"
    echo "dac_code0_v = $&dac_0"
    echo "dac_code21_v = $&dac_21"
    echo "dac_code42_v = $&dac_42"
    echo "dac_code63_v = $&dac_63"
    echo "dac_settle_ns = $&dac_settle_ns"
    echo "power_mw = $&power"
    let vce_list = vector(14)
    let vce_list[0] = vecmax(v(vdd33)-v(xin_ref.gf_p))
    let vce_list[1] = vecmax(v(vdd33)-v(xin_ref.gf_n))
    let vce_list[2] = vecmax(v(xin_ref.y_n)-v(xin_ref.xgate.upper))
    let vce_list[3] = vecmax(v(xin_ref.y_p)-v(xin_ref.xgate.upper))
    let vce_list[4] = vecmax(v(xin_ref.y_p)-v(xin_ref.xgate.cascode))
    let vce_list[5] = vecmax(v(xin_ref.xgate.upper)-v(xin_ref.xgate.tail))
    let vce_list[6] = vecmax(v(xin_ref.xgate.cascode)-v(xin_ref.xgate.tail))
    let vce_list[7] = vecmax(v(vdd33)-v(xin_fb.gf_p))
    let vce_list[8] = vecmax(v(vdd33)-v(xin_fb.gf_n))
    let vce_list[9] = vecmax(v(xin_fb.y_n)-v(xin_fb.xgate.upper))
    let vce_list[10] = vecmax(v(xin_fb.y_p)-v(xin_fb.xgate.upper))
    let vce_list[11] = vecmax(v(xin_fb.y_p)-v(xin_fb.xgate.cascode))
    let vce_list[12] = vecmax(v(xin_fb.xgate.upper)-v(xin_fb.xgate.tail))
    let vce_list[13] = vecmax(v(xin_fb.xgate.cascode)-v(xin_fb.xgate.tail))
    let vce_max = vecmax(vce_list)
    echo "vce_max_v = $&vce_max"
  end
end

* Static offset. The loop settles where the change per cycle is zero, so the
* offset is the zero-input change over the slope between -20 and +20 ps.
let slope = (change[2]-change[0])/40
let spe_untrimmed = -change[1]/slope
let drift_ps = change[1]*1e-3*0.45e-12/icp_up[2]*1e12
let change_minus = change[0]
let change_zero = change[1]
let change_plus = change[2]
echo "dv_minus20_mv = $&change_minus"
echo "dv_zero_mv = $&change_zero"
echo "dv_plus20_mv = $&change_plus"
echo "gain_mv_per_ps = $&slope"
echo "drift_ps = $&drift_ps"
echo "spe_untrimmed_ps = $&spe_untrimmed"
rusage totcputime
.endc
.end
