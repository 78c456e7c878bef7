select: capture, injection and skip on the ring of multiplexer and delay line, N = 16
.options method=trap

* supplies ramped from zero, counter and select flop on their own branches for power
vdd33 vdd33 0 pwl(0 0 200p {vdd33})
vdd vdd 0 pwl(0 0 200p {vdd})
vcnt vdd33 vdd33_cnt 0
vsel vdd33 vdd33_sel 0
vsell vdd vdd_sel 0

* Bias: one unit into a diode, buffered because the tail gates would take the
* unit current tens of ns to charge after the supply ramp.
ibias vdd33 vbn_ref 100u
XMbias vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10
.ic v(vbn_ref)=1.05 v(vbn)=1.05 v(ring_p)=0.2 v(vctrl)=0.575

* filter node held by the bench, band chosen per corner below
vctrl_src vctrl_src 0 pwl(0 0.575 1 0.575)
rctrl vctrl_src vctrl 1k
ven en 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

* reference: 1.2 V through 50 ohm with 50 ps edges into the converter
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rref ref_src ref_cmos 50
Xc2c ref_cmos ref_p ref_n vbn vdd33 vdd 0 cmos2cml

* controls from logic outputs, timed per run below
vload load_src 0 pwl(0 0 200p {vdd})
vinj inj_src 0 dc 0
vcap cap_src 0 dc 0
Xload_drive load load_src vdd 0 sg13g2_buf_2
Xinj_drive inj_en inj_src vdd 0 sg13g2_buf_2
Xcap_drive capture cap_src vdd 0 sg13g2_buf_2
vnsel0 nsel0 0 0
vnsel1 nsel1 0 {vdd}

* ring, wired as in the top cell
Xmux ref_p ref_n fb_p fb_n sel_p sel_n ring_p ring_n vbn vdd33 0 mux
Xdl ring_p ring_n fb_n fb_p tap2_n tap2_p itail band0 band1 band2 band3 vbn vdd33 vdd 0 dline
Xv2i vctrl itail en vbn vdd33 vdd 0 vtoi

* fan-out buffers as in the top cell
Xfan fb_p fb_n tap2_p tap2_n ref_p ref_n clk_p clk_n tapb_p tapb_n fbd_p fbd_n refd_p refd_n vbn vdd33 0 fanout

* count and select
Xcnt clk_p clk_n nsel0 nsel1 load tc_p tc_n vbn vdd33_cnt vdd 0 counter
Xsel tc_p tc_n tapb_p tapb_n ref_p ref_n inj_en capture sel_p sel_n skipped vbn vdd33_sel vdd_sel 0 select_ff
Xcount tc_p tc_n fcount_clk vbn vdd33 vdd 0 cml2cmos

* the other loads behind the buffers: detector cells, sampling flop, driver
Xtie open_p open_n vbn vdd33 0 cml_tie
Xinr refd_p refd_n open_p open_n ref_pfd vbn vdd33 vdd 0 pfd_in
Xinf fbd_p fbd_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
Xsmp refd_p refd_n fbd_p fbd_n early vbn vdd33 vdd 0 sample_ff
Xdrv clk_n clk_p clk_out_p clk_out_n vbn vdd33 0 driver
Xser clk_out_p clk_out_n vbn vdd33 0 serializer_load

* logic and detector inputs on the 1.2 V outputs
Xskip_load skipped_n skipped ref_pfd vdd 0 sg13g2_nor2_1
Xearly_load early_n early vdd 0 sg13g2_inv_1
Xfcount_load fcount_n fcount_clk vdd 0 sg13g2_inv_1

* wire estimates as in the top cell
cw_ref_p ref_p 0 20f
cw_ref_n ref_n 0 20f
cw_fb_p fb_p 0 20f
cw_fb_n fb_n 0 20f
cw_tap2_p tap2_p 0 20f
cw_tap2_n tap2_n 0 20f
cw_fanclk_p clk_p 0 20f
cw_fanclk_n clk_n 0 20f
cw_tapb_p tapb_p 0 10f
cw_tapb_n tapb_n 0 10f
cw_fbd_p fbd_p 0 15f
cw_fbd_n fbd_n 0 15f
cw_refd_p refd_p 0 15f
cw_refd_n refd_n 0 15f
cw_ring_p ring_p 0 10f
cw_ring_n ring_n 0 10f
cw_sel_p sel_p 0 10f
cw_sel_n sel_n 0 10f
cw_tc_p tc_p 0 10f
cw_tc_n tc_n 0 10f
cw_open_p open_p 0 10f
cw_open_n open_n 0 10f
cw_clk_p clk_out_p 0 10f
cw_clk_n clk_out_n 0 10f
cw_skipped skipped 0 5f
cw_early early 0 5f
cw_fcount fcount_clk 0 5f
cw_ref_pfd ref_pfd 0 5f
cw_fb_pfd fb_pfd 0 5f
cw_ref_cmos ref_cmos 0 5f
cw_load load 0 5f
cw_inj inj_en 0 5f
cw_capture capture 0 5f

.include $ROOT/cells/counter.spice
.include $ROOT/cells/select_ff.spice
.include $ROOT/cells/sample_ff.spice
.include $ROOT/cells/pfd_in.spice
.include $ROOT/cells/dline.spice

.csparam vdd_param = {vdd}
.csparam vdd33_param = {vdd33}

.control
define larger(a, b) (a + b + abs(a - b))/2
set vdd_value = "$&vdd_param"
set fails = 0

* 3.2 GHz band at each corner, told apart by the vdd33 of the corner
if vdd33_param < 3.2
  set corner_band = 1
else
  if vdd33_param > 3.4
    set corner_band = 10
  else
    set corner_band = 5
  end
end
let bits = $corner_band
let gate0 = (bits - 2 * floor(bits / 2)) * $vdd_value
let bits = floor(bits / 2)
let gate1 = (bits - 2 * floor(bits / 2)) * $vdd_value
let bits = floor(bits / 2)
let gate2 = (bits - 2 * floor(bits / 2)) * $vdd_value
let gate3 = floor(bits / 2) * $vdd_value
alter vband0 dc = $&gate0
alter vband1 dc = $&gate1
alter vband2 dc = $&gate2
alter vband3 dc = $&gate3
echo "band = $corner_band"

* free-running ring, injection off and the counter held
tran 1.5p 11.5n 0 1.5p uic
let fbd = v(fb_p) - v(fb_n)
let t_first = -1
let t_last = -1
let t_early = -1
let t_late = -1
meas tran t_first when fbd=0 rise=1 td=8n
meas tran t_last when fbd=0 rise=9 td=8n
meas tran t_early when fbd=0 rise=1 td=6n
meas tran t_late when fbd=0 rise=9 td=6n
if t_first < 0 or t_last < 0 or t_early < 0 or t_late < 0
  let failed = $fails + 1
  set fails = "$&failed"
  echo "measure failed in the free run"
  let ring = 312.5e-12
else
  let ring = (t_last - t_first)/8
end
let ring_ps = ring*1e12
let settle_ppm = ((t_late - t_early)/8/ring - 1)*1e6
echo "ring_period_ps = $&ring_ps"
echo "ring_settle_ppm = $&settle_ppm"
set ring_value = "$&ring"

* Reference edges r0, r1, ... at 2 ns + j P, with P 10 ps longer than 16 free
* ring cycles. Logic edges come 0.6 ns after a reference edge, as clk50 and a
* logic flop place them: load falls after r0, inj_en, capture and load rise
* after r2, capture and load fall after r4. So r5 is the captured edge and r6
* the first injection. After r7 vctrl steps down 225 mV to the bottom of its
* window, the ring slows, and r8 comes well before the window opens.
let period = 16*ring + 10e-12
let high_time = period/2 - 50e-12
let t_load_off = 2e-9 + 0.6e-9
let t_on = 2e-9 + 2*period + 0.6e-9
let t_off = 2e-9 + 4*period + 0.6e-9
let t_step = 2e-9 + 7*period + 0.6e-9
let t_load_off2 = t_load_off + 100e-12
let t_on2 = t_on + 100e-12
let t_off2 = t_off + 100e-12
let t_step2 = t_step + 100e-12
let stop = 2e-9 + 8*period + 3e-9
set period_value = "$&period"
set on_value = "$&t_on"
set off_value = "$&t_off"
set stop_value = "$&stop"
alter @vref[pulse] = [ 0 $vdd_value 2n 50p 50p $&high_time $&period ]
alter @vload[pwl] = [ 0 0 200p $vdd_value $&t_load_off $vdd_value $&t_load_off2 0 $&t_on 0 $&t_on2 $vdd_value $&t_off $vdd_value $&t_off2 0 ]
alter @vinj[pwl] = [ 0 0 $&t_on 0 $&t_on2 $vdd_value ]
alter @vcap[pwl] = [ 0 0 $&t_on 0 $&t_on2 $vdd_value $&t_off $vdd_value $&t_off2 0 ]
alter @vctrl_src[pwl] = [ 0 0.575 $&t_step 0.575 $&t_step2 0.35 ]
tran 1.5p $&stop 0 1.5p uic

let period = $period_value
let t_on = $on_value
let t_off = $off_value
let stop = $stop_value
let half = vdd_param/2
let refd = v(ref_p) - v(ref_n)
let fbd = v(fb_p) - v(fb_n)
let seld = v(sel_p) - v(sel_n)
let ringd = v(ring_p) - v(ring_n)

* rising reference edges at the multiplexer input
let r5 = -1
let r6 = -1
let r7 = -1
let r8 = -1
let from = 2e-9 + 4.5*period
meas tran r5 when refd=0 rise=1 td=$&from
meas tran r6 when refd=0 rise=2 td=$&from
meas tran r7 when refd=0 rise=3 td=$&from
meas tran r8 when refd=0 rise=4 td=$&from
if r5 < 0 or r6 < 0 or r7 < 0 or r8 < 0
  let failed = $fails + 1
  set fails = "$&failed"
  echo "measure failed at the reference edges"
end

* sel and skipped with injection off and the counter running
let window = (time gt 8e-9)*(time lt t_on)
let off_mv = vecmax(seld*window - (1 - window))*1e3
let off_skip = vecmax(v(skipped)*window)
echo "sel_max_inj_off_mv = $&off_mv"
echo "skipped_max_inj_off_v = $&off_skip"

* Capture: the ring output has no rising edge in the 4 ns before the captured
* edge, sel is high at it, the ring edge follows it, and sel closes before fb falls.
let t_ring = -1
let t_selfall = -1
let t_fbfall = -1
let sel_at = -1
let before = r5 - 100e-12
meas tran t_ring when ringd=0 rise=1 td=$&before
meas tran t_selfall when seld=0 fall=1 td=$&r5
meas tran t_fbfall when fbd=0 fall=1 td=$&r5
meas tran sel_at find seld at=$&r5
if t_ring < 0 or t_selfall < 0 or t_fbfall < 0
  let failed = $fails + 1
  set fails = "$&failed"
  echo "measure failed at the captured edge"
end
let high = ringd gt 0
let count = length(high)
let step_up = (high[1,count-1] - high[0,count-2]) gt 0.5
let idle = (time[1,count-1] gt (r5 - 4e-9))*(time[1,count-1] lt before)
let hits = step_up*idle
let idle_edges = mean(hits)*length(hits)
let delay_ps = (t_ring - r5)*1e12
let sel_close_ps = (t_selfall - r5)*1e12
let close_margin_ps = (t_fbfall - t_selfall)*1e12
let sel_at_mv = sel_at*1e3
echo "capture_ring_edges_before = $&idle_edges"
echo "capture_sel_at_ref_mv = $&sel_at_mv"
echo "capture_ref_to_ring_ps = $&delay_ps"
echo "capture_sel_close_ps = $&sel_close_ps"
echo "capture_close_to_fb_fall_ps = $&close_margin_ps"

* injections at r6 and r7, margins against the ring's own edge
foreach edge 6 7
  if $edge = 6
    let r = r6
  else
    let r = r7
  end
  let t_sr = -1
  let t_fb = -1
  let t_sf = -1
  let look = r - 250e-12
  meas tran t_sr when seld=0 rise=1 td=$&look
  meas tran t_fb when fbd=0 rise=1 td=$&t_sr
  meas tran t_sf when seld=0 fall=1 td=$&t_sr
  if t_sr < 0 or t_fb < 0 or t_sf < 0
    let failed = $fails + 1
    set fails = "$&failed"
    echo "measure failed at edge $edge"
  end
  let rise_margin = (t_fb - t_sr)*1e12
  let fall_margin = (t_sf - t_fb)*1e12
  let ref_offset = (r - t_fb)*1e12
  echo "sel_rise_margin_ps_$edge = $&rise_margin"
  echo "sel_fall_margin_ps_$edge = $&fall_margin"
  echo "ref_minus_fb_ps_$edge = $&ref_offset"
end

* ring edges between the two injections, and no skip while they are taken
let high = fbd gt 0
let count = length(high)
let step_up = (high[1,count-1] - high[0,count-2]) gt 0.5
let span = (time[1,count-1] gt (r6 - 100e-12))*(time[1,count-1] lt (r7 - 100e-12))
let hits = step_up*span
let per_ref = mean(hits)*length(hits)
echo "fb_edges_per_ref = $&per_ref"
let taken = (time gt (t_off + 1e-9))*(time lt (r8 - 1e-9))
let taken_skip = vecmax(v(skipped)*taken)
echo "skipped_max_taken_v = $&taken_skip"

* skipped injection at r8: the ring's own edge, sel, and the flag
let t_own = -1
let t_up = -1
let t_down = -1
let look = r8 - 300e-12
meas tran t_own when fbd=0 rise=1 td=$&r8
meas tran t_up when v(skipped)=$&half rise=1 td=$&look
meas tran t_down when v(skipped)=$&half fall=1 td=$&t_up
if t_own < 0 or t_up < 0 or t_down < 0
  let failed = $fails + 1
  set fails = "$&failed"
  echo "measure failed at the skipped edge"
end
let window = (time gt look)*(time lt (r8 + 500e-12))
let skip_sel = vecmax(seld*window - (1 - window))*1e3
let early_ps = (t_own - r8)*1e12
let width = (t_down - t_up)*1e9
let delay = (t_up - r8)*1e12
echo "skipped_ref_early_ps = $&early_ps"
echo "sel_max_skipped_mv = $&skip_sel"
echo "skipped_width_ns = $&width"
echo "ref_to_skipped_ps = $&delay"

* vbn at capture and at release, against its level in the nanosecond before
let vbn_from = vector(2)
let vbn_from[0] = t_on
let vbn_from[1] = t_off
let k = 0
foreach edge capture release
  let t_edge = vbn_from[k]
  let t_rest = t_edge - 1e-9
  let t_end = t_edge + period
  meas tran vbn_rest avg v(vbn) from=$&t_rest to=$&t_edge
  meas tran q_vbn integ i(ebias) from=$&t_edge to=$&t_end
  let window = (time gt t_edge)*(time lt t_end)
  let excursion = vecmax(abs(v(vbn) - vbn_rest)*window)*1e3
  let charge = -q_vbn*1e15
  echo "vbn_excursion_mv_$edge = $&excursion"
  echo "vbn_charge_fc_$edge = $&charge"
  let k = k + 1
end

* largest voltage on any node that drives a thin gate, power-up included
let thin_max = 0
set thin_node = none
foreach n capture inj_en xsel.flag xsel.flag_n xsel.hold_qn xsel.ref_b xsel.ref_slow xsel.set_n xsel.xhold.clkneg xsel.xhold.clkpos xsel.xhold.net1 xsel.xhold.net2 xsel.xhold.net4 xsel.xhold.net5 xsel.xhold.net6 xsel.xout.net1 xsel.xrefc.an xsel.xrefc.ap xsel.xrefc.ln xsel.xrefc.lp xsel.xrefc.mirror xsel.xrefc.o1 xsel.xrefc.ob xsel.xset.an xsel.xset.ap xsel.xset.ln xsel.xset.lp xsel.xset.mirror xsel.xset.o1 xsel.xset.ob
  let peak = vecmax(v($n))
  echo "thin_gate_peak $n $&peak"
  if peak > thin_max
    let thin_max = peak
    set thin_node = $n
  end
end
echo "thin_gate_max_v = $&thin_max"
echo "thin_gate_worst_node $thin_node"

* power of the two blocks over the reference cycle of r6
meas tran icnt avg i(vcnt) from=$&r6 to=$&r7
meas tran isel avg i(vsel) from=$&r6 to=$&r7
meas tran isell avg i(vsell) from=$&r6 to=$&r7
let pcnt = icnt*vdd33_param*1e3
let psel = (isel*vdd33_param + isell*$vdd_value)*1e3
echo "counter_power_mw = $&pcnt"
echo "select_ff_power_mw = $&psel"

* largest Vce over every HBT of the counter and the select flop
let run_max = 0
foreach b xcnt.xm1 xcnt.xm2 xcnt.xm3 xcnt.xm4 xcnt.xm5 xcnt.xm6 xcnt.xm7 xcnt.xm8 xcnt.xq1 xcnt.xq2 xcnt.xq3 xcnt.xq4 xcnt.xq5 xcnt.xq6 xcnt.xq7 xcnt.xq8 xsel.xmq xsel.xq xsel.xkq
  set top = "$b"
  let run_max = larger(run_max, vecmax(v({$top}.track) - v({$top}.tail)))
  let run_max = larger(run_max, vecmax(v({$top}.hold) - v({$top}.tail)))
end
let clock_pairs = run_max
foreach b m1 m2 m3 m4 m5 m6 m7 m8 q1 q2 q3 q4 q5 q6 q7 q8
  set inst = "xcnt.x$b"
  set out = "xcnt.$b"
  let run_max = larger(run_max, vecmax(v({$out}_n) - v({$inst}.track)))
  let run_max = larger(run_max, vecmax(v({$out}_p) - v({$inst}.track)))
  let run_max = larger(run_max, vecmax(v({$out}_n) - v({$inst}.hold)))
  let run_max = larger(run_max, vecmax(v({$out}_p) - v({$inst}.hold)))
end
foreach b mq q kq
  set out = "xsel.$b"
  let run_max = larger(run_max, vecmax(larger(v({$out}_n), v({$out}_p)) - v(xsel.x{$b}.track)))
  let run_max = larger(run_max, vecmax(larger(v({$out}_n), v({$out}_p)) - v(xsel.x{$b}.hold)))
end
let latch_pairs = run_max
foreach b q2 q3 q4 q5 q6 q7 q8
  let run_max = larger(run_max, vecmax(v(xcnt.{$b}_p) - v(xcnt.x{$b}.clear_cascode)))
  let run_max = larger(run_max, vecmax(v(xcnt.x{$b}.clear_cascode) - v(xcnt.x{$b}.tail)))
end
let run_max = larger(run_max, vecmax(v(xcnt.q1_n) - v(xcnt.xq1.clear_cascode)))
let run_max = larger(run_max, vecmax(v(xcnt.xq1.clear_cascode) - v(xcnt.xq1.tail)))
let clear_pairs = run_max
foreach f xcnt.ck1_p xcnt.ck1_n xcnt.ck2_p xcnt.ck2_n xcnt.ck3_p xcnt.ck3_n xcnt.ck4_p xcnt.ck4_n xcnt.m2f_p xcnt.m2f_n xsel.rf_p xsel.rf_n xsel.tk_p xsel.tk_n xsel.ts_p xsel.ts_n
  let run_max = larger(run_max, vecmax(v(vdd33) - v({$f})))
end
let followers = run_max
let run_max = larger(run_max, vecmax(v(xcnt.cb_p) - v(xcnt.xbuf.tail)))
let run_max = larger(run_max, vecmax(v(xcnt.cb_n) - v(xcnt.xbuf.tail)))
foreach t tap6 tap7 tap8
  let run_max = larger(run_max, vecmax(v(xcnt.fb_p) - v(xcnt.{$t})))
  let run_max = larger(run_max, vecmax(v(xcnt.fb_n) - v(xcnt.{$t})))
end
let run_max = larger(run_max, vecmax(v(tc_n) - v(xcnt.xtc.upper)))
let run_max = larger(run_max, vecmax(v(tc_p) - v(xcnt.xtc.upper)))
let run_max = larger(run_max, vecmax(v(tc_p) - v(xcnt.xtc.cascode)))
let run_max = larger(run_max, vecmax(v(xcnt.xtc.upper) - v(xcnt.xtc.tail)))
let run_max = larger(run_max, vecmax(v(xcnt.xtc.cascode) - v(xcnt.xtc.tail)))
let counter_rest = run_max
foreach g g k
  let run_max = larger(run_max, vecmax(v(xsel.{$g}_n) - v(xsel.{$g}_upper)))
  let run_max = larger(run_max, vecmax(v(xsel.{$g}_p) - v(xsel.{$g}_upper)))
  let run_max = larger(run_max, vecmax(v(xsel.{$g}_p) - v(xsel.{$g}_cascode)))
  let run_max = larger(run_max, vecmax(v(xsel.{$g}_upper) - v(xsel.{$g}_lower)))
  let run_max = larger(run_max, vecmax(v(xsel.{$g}_cascode) - v(xsel.{$g}_lower)))
end
let run_max = larger(run_max, vecmax(v(xsel.rb_p) - v(xsel.xrb.tail)))
let run_max = larger(run_max, vecmax(v(xsel.rb_n) - v(xsel.xrb.tail)))
let run_max = larger(run_max, vecmax(v(xsel.g_hold) - v(xsel.g_lower)))
let run_max = larger(run_max, vecmax(v(xsel.g_n) - v(xsel.g_hold)))
let run_max = larger(run_max, vecmax(v(sel_n) - v(xsel.s_upper)))
let run_max = larger(run_max, vecmax(v(sel_p) - v(xsel.s_upper)))
let run_max = larger(run_max, vecmax(v(sel_p) - v(xsel.s_cascode)))
let run_max = larger(run_max, vecmax(v(xsel.s_upper) - v(xsel.s_lower)))
let run_max = larger(run_max, vecmax(v(xsel.s_cascode) - v(xsel.s_lower)))
echo "vce_clock_pairs_v = $&clock_pairs"
echo "vce_upto_latch_pairs_v = $&latch_pairs"
echo "vce_upto_clear_v = $&clear_pairs"
echo "vce_upto_followers_v = $&followers"
echo "vce_upto_counter_rest_v = $&counter_rest"
echo "vce_max_v = $&run_max"
echo "measure_failures = $fails"
.endc
.end
