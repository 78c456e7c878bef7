dline wake: swing replica and ring frequency after a cold power-up
.include $ROOT/cells/dline.spice

* The whole-loop runs start from all nodes at 0 V with uic and these supply
* ramps, so this deck starts the same way. rshunt gives the band capacitors'
* bottom plates a DC path, as in the band bench.
.options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11

* supplies
Vsup12 vdd 0 pwl(0 0 0.2n {vdd})
Vsup33 vdd33 0 pwl(0 0 0.2n 0 0.7n {vdd33})

* bias stand-in, one unit
* The diode drives vbn through a unity buffer, because 22.7k into the 4 pF of
* tail gates on vbn would take about 30 ns to settle. The bias cell itself wakes in
* about 3 ns.
Rbias vdd33 vbn_ref 22.7k
XMbias vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
Ebias vbn_buf 0 vbn_ref 0 1
Rbuf vbn_buf vbn 100

* controls, band 4
Vctrlsrc vctrl_src 0 0.575
Rctrl vctrl_src vctrl 1k
Rband0 band0 0 1k
Rband1 band1 0 1k
Rband2 vdd band2 1k
Rband3 band3 0 1k
Ren vdd en 1k

* ring, closed with one crossed pair
Xmux ref_p ref_n fb_n fb_p sel_p sel_n mux_p mux_n vbn vdd33 0 mux
Xdl mux_p mux_n fb_p fb_n tap2_p tap2_n itail band0 band1 band2 band3 vbn vdd33 vdd 0 dline
Xvtoi vctrl itail_vtoi en vbn vdd33 vdd 0 vtoi
* zero-volt source, reads itail
Vitail itail_vtoi itail 0
XCmux_p mux_p 0 cap_cmim w=2.5u l=2.5u
XCmux_n mux_n 0 cap_cmim w=2.5u l=2.5u

* start-up kick once vdd33 is up
Ikick 0 fb_p pulse(0 0.5m 0.75n 10p 10p 50p 1)

* reference stand-in on A, held low
Vrefin_p refin_p_src 0 pwl(0 0 0.2n 0 0.7n {vdd33-0.3})
Vrefin_n refin_n_src 0 pwl(0 0 0.2n 0 0.7n {vdd33})
Rrefin_p refin_p_src refin_p 50
Rrefin_n refin_n_src refin_n 50
XQref1 ref_n refin_p ref_tail 0 npn13G2 Nx=2
XQref2 ref_p refin_n ref_tail 0 npn13G2 Nx=2
XMref_tail ref_tail vbn 0 0 sg13_hv_nmos w=120u l=1u ng=24
XRref_p vdd33 ref_p 0 rppd w=2u l=1.67u b=0
XRref_n vdd33 ref_n 0 rppd w=2u l=1.67u b=0
XCref_p ref_p 0 cap_cmim w=3.6u l=3.6u
XCref_n ref_n 0 cap_cmim w=3.6u l=3.6u

* select stand-in, held low
Vselin_p selin_p_src 0 pwl(0 0 0.2n 0 0.7n {vdd33-0.3})
Vselin_n selin_n_src 0 pwl(0 0 0.2n 0 0.7n {vdd33})
Rselin_p selin_p_src selin_p 50
Rselin_n selin_n_src selin_n 50
XQsel1 sel_n selin_p sel_tail 0 npn13G2 Nx=1
XQsel2 sel_p selin_n sel_tail 0 npn13G2 Nx=1
XMsel_tail sel_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRsel_p vdd33 sel_p 0 rppd w=1u l=2.65u b=0
XRsel_n vdd33 sel_n 0 rppd w=1u l=2.65u b=0

* fb wire
XCfb_p fb_p 0 cap_cmim w=3.6u l=3.6u
XCfb_n fb_n 0 cap_cmim w=3.6u l=3.6u

* fb load: counter clock followers
XQcnt_fp vdd33 fb_p cnt_f_p 0 npn13G2 Nx=1
XQcnt_fn vdd33 fb_n cnt_f_n 0 npn13G2 Nx=1
XMcnt_fp cnt_f_p vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XMcnt_fn cnt_f_n vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6

* fb load: pfd_in and sample_ff data pairs
XQpfd_1 pfd_c_n fb_p pfd_tail 0 npn13G2 Nx=1
XQpfd_2 pfd_c_p fb_n pfd_tail 0 npn13G2 Nx=1
XMpfd_tail pfd_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRpfd_p vdd33 pfd_c_p 0 rppd w=1u l=2.65u b=0
XRpfd_n vdd33 pfd_c_n 0 rppd w=1u l=2.65u b=0
XQsmp_1 smp_c_n fb_p smp_tail 0 npn13G2 Nx=1
XQsmp_2 smp_c_p fb_n smp_tail 0 npn13G2 Nx=1
XMsmp_tail smp_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRsmp_p vdd33 smp_c_p 0 rppd w=1u l=2.65u b=0
XRsmp_n vdd33 smp_c_n 0 rppd w=1u l=2.65u b=0

* fb load: driver input pair
XQdrv_1 drv_c_n fb_p drv_tail 0 npn13G2 Nx=4
XQdrv_2 drv_c_p fb_n drv_tail 0 npn13G2 Nx=4
XMdrv_tail drv_tail vbn 0 0 sg13_hv_nmos w=300u l=1u ng=60
XRdrv_p vdd33 drv_c_p 0 rppd w=4u l=1.28u b=0
XRdrv_n vdd33 drv_c_n 0 rppd w=4u l=1.28u b=0

* tap2 wire and the select flop clock followers
XCtap_p tap2_p 0 cap_cmim w=3.6u l=3.6u
XCtap_n tap2_n 0 cap_cmim w=3.6u l=3.6u
XQselck_fp vdd33 tap2_p selck_f_p 0 npn13G2 Nx=1
XQselck_fn vdd33 tap2_n selck_f_n 0 npn13G2 Nx=1
XMselck_fp selck_f_p vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XMselck_fn selck_f_n vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6

.control
set failures = 0
let tstop = 14n
let tup = 0.7n
* 200 steps a cycle at 5 GHz
let step = 1p
tran $&step $&tstop 0 $&step uic

* final values over the last 2 ns
let tend = tstop - 2n
meas tran vgate_final avg v(xdl.vgate) from=$&tend to=$&tstop
meas tran vbn_final avg v(vbn) from=$&tend to=$&tstop
meas tran itail_final avg i(vitail) from=$&tend to=$&tstop
let tprev = tend - 2n
meas tran vgate_prev avg v(xdl.vgate) from=$&tprev to=$&tend
let drift = (vgate_final - vgate_prev) / vgate_final * 100
echo "vgate_final_v = $&vgate_final"
echo "vgate_drift_pct = $&drift"

* settling of vbn and vgate to 1 %
* Each result is preset to a failing value, because a failed meas keeps the
* value of an earlier run.
let vbn_err = abs(v(vbn) - vbn_final) / vbn_final
let vgate_err = abs(v(xdl.vgate) - vgate_final) / vgate_final
let itail_err = abs(i(vitail) - itail_final) / itail_final
let tvbn = -1
let titail = -1
let tvgate = -1
meas tran tvbn when vbn_err=0.01 cross=last
meas tran titail when itail_err=0.01 cross=last
meas tran tvgate when vgate_err=0.01 cross=last
if tvbn > 0
  let settle = (tvbn - tup) * 1e9
  echo "vbn_settle_ns = $&settle"
else
  echo "ERROR: vbn never settled"
  let failures = $failures + 1
  set failures = "$&failures"
end
if titail > 0 and titail < tend
  let settle = (titail - tup) * 1e9
  echo "itail_settle_ns = $&settle"
else
  echo "ERROR: itail did not settle before the final window"
  let failures = $failures + 1
  set failures = "$&failures"
end
if tvgate > 0 and tvgate < tend
  let settle = (tvgate - tup) * 1e9
  echo "vgate_settle_ns = $&settle"
else
  echo "ERROR: vgate did not settle before the final window"
  let failures = $failures + 1
  set failures = "$&failures"
end

* ring periods from the rising fb crossings
let fbd = v(fb_p) - v(fb_n)
let edges = vector(400)
set count = 0
set more = 1
while $more > 0
  let next = $count + 1
  let tcross = -1
  meas tran tcross when fbd=0 rise=$&next
  if tcross > 0
    let edges[$count] = tcross
    set count = "$&next"
  else
    set more = 0
  end
  if $count >= 400
    set more = 0
  end
end
if $count < 12
  echo "ERROR: the ring made only $count rising edges"
  quit 1
end

* final period over the last 8 cycles, settled after the last period off by 1 %
let last = $count - 1
let first = $count - 9
let period_final = (edges[$&last] - edges[$&first]) / 8
let tring = -1
set index = $count
while $index > 1
  let index = $index - 1
  set index = "$&index"
  let before = $index - 1
  let period = edges[$index] - edges[$&before]
  if abs(period - period_final) > 0.01 * period_final
    let tring = edges[$index]
    set index = 0
  end
end
let period_ps = period_final * 1e12
let freq_ghz = 1e-9 / period_final
echo "period_final_ps = $&period_ps"
echo "freq_final_ghz = $&freq_ghz"
if tring > 0 and tring < tend
  let settle = (tring - tup) * 1e9
  echo "ring_settle_ns = $&settle"
else
  echo "ERROR: ring period did not settle before the final window"
  let failures = $failures + 1
  set failures = "$&failures"
end

* swing on the last cycles
let tswing = edges[$&first]
meas tran swing pp fbd from=$&tswing to=$&tstop
echo "swing_v = $&swing"

* largest HBT Vce over the whole run
let vces = vector(31)
let vces[0] = vecmax(v(xdl.n1n) - v(xdl.xs1.tail))
let vces[1] = vecmax(v(xdl.n1p) - v(xdl.xs1.tail))
let vces[2] = vecmax(v(tap2_n) - v(xdl.xs2.tail))
let vces[3] = vecmax(v(tap2_p) - v(xdl.xs2.tail))
let vces[4] = vecmax(v(xdl.n3n) - v(xdl.xs3.tail))
let vces[5] = vecmax(v(xdl.n3p) - v(xdl.xs3.tail))
let vces[6] = vecmax(v(fb_n) - v(xdl.xs4.tail))
let vces[7] = vecmax(v(fb_p) - v(xdl.xs4.tail))
let vces[8] = vecmax(v(xdl.rep) - v(xdl.tailrep))
let vces[9] = vecmax(v(vdd33) - v(xmux.fsel_p))
let vces[10] = vecmax(v(vdd33) - v(xmux.fsel_n))
let vces[11] = vecmax(v(xmux.emit_a) - v(xmux.tail))
let vces[12] = vecmax(v(xmux.emit_b) - v(xmux.tail))
let vces[13] = vecmax(v(mux_n) - v(xmux.emit_a))
let vces[14] = vecmax(v(mux_p) - v(xmux.emit_a))
let vces[15] = vecmax(v(mux_n) - v(xmux.emit_b))
let vces[16] = vecmax(v(mux_p) - v(xmux.emit_b))
let vces[17] = vecmax(v(vdd33) - v(cnt_f_p))
let vces[18] = vecmax(v(vdd33) - v(cnt_f_n))
let vces[19] = vecmax(v(pfd_c_n) - v(pfd_tail))
let vces[20] = vecmax(v(pfd_c_p) - v(pfd_tail))
let vces[21] = vecmax(v(smp_c_n) - v(smp_tail))
let vces[22] = vecmax(v(smp_c_p) - v(smp_tail))
let vces[23] = vecmax(v(drv_c_n) - v(drv_tail))
let vces[24] = vecmax(v(drv_c_p) - v(drv_tail))
let vces[25] = vecmax(v(vdd33) - v(selck_f_p))
let vces[26] = vecmax(v(vdd33) - v(selck_f_n))
let vces[27] = vecmax(v(ref_n) - v(ref_tail))
let vces[28] = vecmax(v(ref_p) - v(ref_tail))
let vces[29] = vecmax(v(sel_n) - v(sel_tail))
let vces[30] = vecmax(v(sel_p) - v(sel_tail))
let vce = vecmax(vces)
echo "vce_max_v = $&vce"

echo "failed_checks = $failures"
if $failures > 0
  quit 1
end
.endc
.end
