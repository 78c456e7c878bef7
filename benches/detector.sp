detector: input cells, PFD and pump at zero error over vctrl and icp, and one reference pulse missing
.include $ROOT/cells/pfd_in.spice
.options method=trap klu gmin=1e-10 rshunt=1e10 trtol=1
* trtol=1, because with the default the slow corner stopped on a time step too
* small in the CML buffers as sel's translator switched.
.csparam vdd_param = {vdd}
.param tring=312.5p

* Supplies ramp from zero, because the operating point of the CML cells does
* not converge from a cold guess. The bias is one unit into a diode, buffered
* so that the tail gates of the input cells charge within the ramp.
vdd vdd 0 pwl(0 0 2n {vdd})
vdd33 vdd33 0 pwl(0 0 2n {vdd33})
ibias vdd33 vbn_ref 100u
xbias_diode vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10

* Events every 5 ns from 60 ns. The ring gives its last two cycles before
* each event, and sel opens 55 ps before the ring's edge and closes 100 ps
* after it. Two pulse sources in series make the two ring cycles.
vfb_p vdd33 fb_mid_p pulse(0.3 0 {60n-tring-12.5p} 25p 25p {tring/2-25p} 5n)
vfb_late_p fb_mid_p fb_src_p pulse(0 -0.3 {60n-12.5p} 25p 25p {tring/2-25p} 5n)
vfb_n vdd33 fb_mid_n pulse(0 0.3 {60n-tring-12.5p} 25p 25p {tring/2-25p} 5n)
vfb_late_n fb_mid_n fb_src_n pulse(0 0.3 {60n-12.5p} 25p 25p {tring/2-25p} 5n)
vsel_p vdd33 sel_src_p pulse(0.3 0 {60n-67.5p} 25p 25p 130p 5n)
vsel_n vdd33 sel_src_n pulse(0 0.3 {60n-67.5p} 25p 25p 130p 5n)

* The reference comes with the ring's edge except in event 3, 95 ps after it
* (the window's late end), event 4, 40 ps before it, and event 5, where it is
* missing.
vref_p vdd33 ref_src_p pwl(0p 0.3 59987.5p 0.3 60012.5p 0 62487.5p 0 62512.5p 0.3 64987.5p 0.3
+ 65012.5p 0 67487.5p 0 67512.5p 0.3 69987.5p 0.3 70012.5p 0 72487.5p 0 72512.5p 0.3 75082.5p 0.3
+ 75107.5p 0 77582.5p 0 77607.5p 0.3 79947.5p 0.3 79972.5p 0 82447.5p 0 82472.5p 0.3 89987.5p 0.3
+ 90012.5p 0 92487.5p 0 92512.5p 0.3 94987.5p 0.3 95012.5p 0 97487.5p 0 97512.5p 0.3 99987.5p 0.3
+ 100012.5p 0 102487.5p 0 102512.5p 0.3 104987.5p 0.3 105012.5p 0 107487.5p 0 107512.5p 0.3
+ 109987.5p 0.3 110012.5p 0 112487.5p 0 112512.5p 0.3 114987.5p 0.3 115012.5p 0 117487.5p 0
+ 117512.5p 0.3 119987.5p 0.3 120012.5p 0 122487.5p 0 122512.5p 0.3 124987.5p 0.3 125012.5p 0
+ 127487.5p 0 127512.5p 0.3 129987.5p 0.3 130012.5p 0 132487.5p 0 132512.5p 0.3 134987.5p 0.3
+ 135012.5p 0 137487.5p 0 137512.5p 0.3 139987.5p 0.3 140012.5p 0 142487.5p 0 142512.5p 0.3
+ 144987.5p 0.3 145012.5p 0 147487.5p 0 147512.5p 0.3 149987.5p 0.3 150012.5p 0 152487.5p 0
+ 152512.5p 0.3 154987.5p 0.3 155012.5p 0 157487.5p 0 157512.5p 0.3 159987.5p 0.3 160012.5p 0
+ 162487.5p 0 162512.5p 0.3 164987.5p 0.3 165012.5p 0 167487.5p 0 167512.5p 0.3 169987.5p 0.3
+ 170012.5p 0 172487.5p 0 172512.5p 0.3 174987.5p 0.3 175012.5p 0 177487.5p 0 177512.5p 0.3
+ 179987.5p 0.3 180012.5p 0 182487.5p 0 182512.5p 0.3 184987.5p 0.3 185012.5p 0 187487.5p 0
+ 187512.5p 0.3 189987.5p 0.3 190012.5p 0 192487.5p 0 192512.5p 0.3 194987.5p 0.3 195012.5p 0
+ 197487.5p 0 197512.5p 0.3 199987.5p 0.3 200012.5p 0 202487.5p 0 202512.5p 0.3 204987.5p 0.3
+ 205012.5p 0 207487.5p 0 207512.5p 0.3 209987.5p 0.3 210012.5p 0 212487.5p 0 212512.5p 0.3)
vref_n vdd33 ref_src_n pwl(0p 0 59987.5p 0 60012.5p 0.3 62487.5p 0.3 62512.5p 0 64987.5p 0
+ 65012.5p 0.3 67487.5p 0.3 67512.5p 0 69987.5p 0 70012.5p 0.3 72487.5p 0.3 72512.5p 0 75082.5p 0
+ 75107.5p 0.3 77582.5p 0.3 77607.5p 0 79947.5p 0 79972.5p 0.3 82447.5p 0.3 82472.5p 0 89987.5p 0
+ 90012.5p 0.3 92487.5p 0.3 92512.5p 0 94987.5p 0 95012.5p 0.3 97487.5p 0.3 97512.5p 0 99987.5p 0
+ 100012.5p 0.3 102487.5p 0.3 102512.5p 0 104987.5p 0 105012.5p 0.3 107487.5p 0.3 107512.5p 0
+ 109987.5p 0 110012.5p 0.3 112487.5p 0.3 112512.5p 0 114987.5p 0 115012.5p 0.3 117487.5p 0.3
+ 117512.5p 0 119987.5p 0 120012.5p 0.3 122487.5p 0.3 122512.5p 0 124987.5p 0 125012.5p 0.3
+ 127487.5p 0.3 127512.5p 0 129987.5p 0 130012.5p 0.3 132487.5p 0.3 132512.5p 0 134987.5p 0
+ 135012.5p 0.3 137487.5p 0.3 137512.5p 0 139987.5p 0 140012.5p 0.3 142487.5p 0.3 142512.5p 0
+ 144987.5p 0 145012.5p 0.3 147487.5p 0.3 147512.5p 0 149987.5p 0 150012.5p 0.3 152487.5p 0.3
+ 152512.5p 0 154987.5p 0 155012.5p 0.3 157487.5p 0.3 157512.5p 0 159987.5p 0 160012.5p 0.3
+ 162487.5p 0.3 162512.5p 0 164987.5p 0 165012.5p 0.3 167487.5p 0.3 167512.5p 0 169987.5p 0
+ 170012.5p 0.3 172487.5p 0.3 172512.5p 0 174987.5p 0 175012.5p 0.3 177487.5p 0.3 177512.5p 0
+ 179987.5p 0 180012.5p 0.3 182487.5p 0.3 182512.5p 0 184987.5p 0 185012.5p 0.3 187487.5p 0.3
+ 187512.5p 0 189987.5p 0 190012.5p 0.3 192487.5p 0.3 192512.5p 0 194987.5p 0 195012.5p 0.3
+ 197487.5p 0.3 197512.5p 0 199987.5p 0 200012.5p 0.3 202487.5p 0.3 202512.5p 0 204987.5p 0
+ 205012.5p 0.3 207487.5p 0.3 207512.5p 0 209987.5p 0 210012.5p 0.3 212487.5p 0.3 212512.5p 0)

* CML buffers from 50 ohm sources, wire on each net
rref_p ref_src_p ref_in_p 50
rref_n ref_src_n ref_in_n 50
rfb_p fb_src_p fb_in_p 50
rfb_n fb_src_n fb_in_n 50
rsel_p sel_src_p sel_in_p 50
rsel_n sel_src_n sel_in_n 50
xbuf_ref ref_in_p ref_in_n ref_p ref_n vbn vdd33 0 cml_buf
xbuf_fb fb_in_p fb_in_n fb_p fb_n vbn vdd33 0 cml_buf
xbuf_sel sel_in_p sel_in_n sel_p sel_n vbn vdd33 0 cml_buf
cref_p ref_p 0 20f
cref_n ref_n 0 20f
cfb_p fb_p 0 20f
cfb_n fb_n 0 20f
csel_p sel_p 0 10f
csel_n sel_n 0 10f

* detector inputs and the CMOS image of sel, as in the top cell
xtie open_p open_n vbn vdd33 0 cml_tie
copen_p open_p 0 10f
copen_n open_n 0 10f
xin_ref ref_p ref_n open_p open_n ref_pfd vbn vdd33 vdd 0 pfd_in
xin_fb fb_p fb_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
cref_pfd ref_pfd 0 5f
cfb_pfd fb_pfd 0 5f
xsel_buf sel_p sel_n selb_p selb_n vbn vdd33 0 cml_buf
xsel_cmos selb_p selb_n sel_cmos vbn vdd33 vdd 0 cml2cmos
cselb_p selb_p 0 5f
cselb_n selb_n 0 5f
csel_cmos sel_cmos 0 5f

* detector and pump, enabled at 58 ns once the replica loop has come up
ven en 0 pwl(0 0 58n 0 58.05n {vdd})
vskip skip 0 0
xpfd ref_pfd fb_pfd sel_cmos en skip up dn vdd 0 pfd
cup up 0 5f
cdn dn 0 5f
xcp up dn icp0 icp1 icp2 trim trim trim trim trim trim trim6 en pump vbn vdd 0 cp
cpump pump 0 5f
vtrim trim 0 0
vtrim6 trim6 0 {vdd}

* Codes and vctrl move 2.5 ns after an edge and hold for three events, the
* last of which is measured: code 3 at 0.55 V (events 0 to 6), 0.70 V (7 to 9),
* code 7 at 0.70 V (10 to 12), 0.55 V (13 to 15) and 0.40 V (16 to 18), code 3
* at 0.40 V (19 to 21), code 1 at 0.40 V (22 to 24), 0.55 V (25 to 27) and
* 0.70 V (28 to 30).
vicp0 icp0 0 {vdd}
vicp1 icp1 0 pwl(0 {vdd} 167.5n {vdd} 167.55n 0)
vicp2 icp2 0 pwl(0 0 107.5n 0 107.55n {vdd} 152.5n {vdd} 152.55n 0)
vlow low 0 0
xfilt vctrl pump low low low low low low low low vdd 0 cfilt
vhold vctrl 0 pwl(0 0.55 92.5n 0.55 93.5n 0.70 122.5n 0.70 123.5n 0.55 137.5n 0.55 138.5n 0.40
+ 182.5n 0.40 183.5n 0.55 197.5n 0.55 198.5n 0.70)

.control
tran 2p 213.5n 0 20p

* charge into vctrl from 1 ns before each event to 2.4 ns after it
let events = 31
let charge = vector(events)
let k = 0
while k < events
  let t_from = 59n + k*5n
  let t_to = t_from + 3.4n
  meas tran q_window integ i(vhold) from=$&t_from to=$&t_to
  let charge[k] = q_window*1e15
  let k = k + 1
end

* overlap of up and dn with the reference on the ring's edge (event 2) and at the window's late end (event 3)
foreach event 2 3
  let t_start = 59.5n + $event*5n
  meas tran up_rise when v(up)=0.6 rise=1 td=$&t_start
  meas tran up_fall when v(up)=0.6 fall=1 td=$&t_start
  meas tran dn_rise when v(dn)=0.6 rise=1 td=$&t_start
  meas tran dn_fall when v(dn)=0.6 fall=1 td=$&t_start
  let first_fall = up_fall
  if dn_fall < up_fall
    let first_fall = dn_fall
  end
  let last_rise = up_rise
  if dn_rise > up_rise
    let last_rise = dn_rise
  end
  let overlap_$event = (first_fall - last_rise)*1e12
end

* Event 5 has no reference edge. Its charge, net of a normal event's, must be
* less than one side of the pump gives over a normal event's overlap, with
* Icp read from events 3 and 4, 135 ps apart.
meas tran lone_rise when v(dn)=0.6 rise=1 td=84.5n
meas tran lone_fall when v(dn)=0.6 fall=1 td=84.5n
meas tran up_missing max v(up) from=84.5n to=88n
let missing_dn_ps = (lone_fall - lone_rise)*1e12
let icp_ua = (charge[4] - charge[3])/135*1e3
let q_missing = charge[5] - charge[2]
let q_side = icp_ua*overlap_2*1e-3
let missing_ratio = abs(q_missing)/q_side
let q_after = charge[6] - charge[2]
let q_settle = charge[2] - charge[1]

* charge at zero error, each code over vctrl, and its spread
let c1 = vector(3)
let c3 = vector(3)
let c7 = vector(3)
let c1[0] = charge[24]
let c1[1] = charge[27]
let c1[2] = charge[30]
let c3[0] = charge[21]
let c3[1] = charge[2]
let c3[2] = charge[9]
let c7[0] = charge[18]
let c7[1] = charge[15]
let c7[2] = charge[12]
* change over the last two events of each point, a check that the pump has settled
let settle = vector(8)
let j = 0
foreach last 9 12 15 18 21 24 27 30
  let settle[j] = abs(charge[$last] - charge[$last - 1])
  let j = j + 1
end
let settle_max = vecmax(settle)
let span1 = vecmax(c1) - vecmin(c1)
let span3 = vecmax(c3) - vecmin(c3)
let span7 = vecmax(c7) - vecmin(c7)
let balance_span = span1
if span3 > balance_span
  let balance_span = span3
end
if span7 > balance_span
  let balance_span = span7
end

let q_zero = charge[2]
let q_late = charge[3]
let q_early = charge[4]
echo "overlap_ps = $&overlap_2"
echo "overlap_late_ps = $&overlap_3"
echo "q_err_0_fc = $&q_zero"
echo "q_settle_fc = $&q_settle"
echo "q_ref_late95_fc = $&q_late"
echo "q_ref_early40_fc = $&q_early"
echo "icp_ua = $&icp_ua"
echo "missing_pulse_fc = $&q_missing"
echo "missing_pulse_dn_ps = $&missing_dn_ps"
echo "missing_pulse_up_max_v = $&up_missing"
echo "one_side_overlap_fc = $&q_side"
echo "missing_pulse_ratio = $&missing_ratio"
echo "after_missing_fc = $&q_after"
let q_c1_v040 = c1[0]
let q_c1_v055 = c1[1]
let q_c1_v070 = c1[2]
let q_c3_v040 = c3[0]
let q_c3_v055 = c3[1]
let q_c3_v070 = c3[2]
let q_c7_v040 = c7[0]
let q_c7_v055 = c7[1]
let q_c7_v070 = c7[2]
echo "q_c1_v040_fc = $&q_c1_v040"
echo "q_c1_v055_fc = $&q_c1_v055"
echo "q_c1_v070_fc = $&q_c1_v070"
echo "span_c1_fc = $&span1"
echo "q_c3_v040_fc = $&q_c3_v040"
echo "q_c3_v055_fc = $&q_c3_v055"
echo "q_c3_v070_fc = $&q_c3_v070"
echo "span_c3_fc = $&span3"
echo "q_c7_v040_fc = $&q_c7_v040"
echo "q_c7_v055_fc = $&q_c7_v055"
echo "q_c7_v070_fc = $&q_c7_v070"
echo "span_c7_fc = $&span7"
echo "balance_span_fc = $&balance_span"
echo "span_settle_fc = $&settle_max"
rusage time
.endc
.end
