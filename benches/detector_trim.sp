detector_trim: input cells, PFD and pump at 3.2 GHz with vctrl held, charge per event over error, trim and vctrl
.include $ROOT/cells/pfd_in.spice
.options method=trap klu gmin=1e-10 rshunt=1e10

* operating point and select window, change these for another icp code or vctrl
.param icp_code=3
.param vctrl_v=0.55
.param sel_late=100p

.param tring=312.5p
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* Supplies ramp from zero, because the operating point of the CML cells does
* not converge from a cold guess. The bias is one unit into a diode, buffered
* so that the tail gates of the input cells charge within the ramp.
vdd vdd 0 pwl(0 0 200p {vdd})
vdd33 vdd33 0 pwl(0 0 200p {vdd33})
ibias vdd33 vbn_ref 100u
xbias_diode vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10

* Ring and select. The ring runs at 3.2 GHz with a rising edge every 5 ns from
* 65 ns on, and sel opens 55 ps before that edge and closes sel_late after it.
vfb_p vdd33 fb_src_p pulse(0.3 0 {65n-tring} 25p 25p {tring/2-25p} {tring})
vfb_n vdd33 fb_src_n pulse(0 0.3 {65n-tring} 25p 25p {tring/2-25p} {tring})
vsel_p vdd33 sel_src_p pulse(0.3 0 {65n-67.5p} 25p 25p {sel_late+30p} 5n)
vsel_n vdd33 sel_src_n pulse(0 0.3 {65n-67.5p} 25p 25p {sel_late+30p} 5n)

* Reference, one edge a cycle, placed so that the error e = t_ring - t_ref is
* 0, 0, 0, -20, -10, 10, 20, 200 and -200 ps in cycles 0 to 8 and 0 after that.
vref_p vdd33 ref_src_p pwl(0 0.3 65n 0.3 65.025n 0 67.5n 0 67.525n 0.3 70n 0.3 70.025n 0 72.5n 0
+ 72.525n 0.3 75n 0.3 75.025n 0 77.5n 0 77.525n 0.3 80.02n 0.3 80.045n 0 82.52n 0 82.545n 0.3
+ 85.01n 0.3 85.035n 0 87.51n 0 87.535n 0.3 89.99n 0.3 90.015n 0 92.49n 0 92.515n 0.3 94.98n 0.3
+ 95.005n 0 97.48n 0 97.505n 0.3 99.8n 0.3 99.825n 0 102.3n 0 102.325n 0.3 105.2n 0.3 105.225n 0 107.7n 0
+ 107.725n 0.3 110n 0.3 110.025n 0 112.5n 0 112.525n 0.3 115n 0.3 115.025n 0 117.5n 0 117.525n 0.3 120n 0.3
+ 120.025n 0 122.5n 0 122.525n 0.3 125n 0.3 125.025n 0 127.5n 0 127.525n 0.3 130n 0.3 130.025n 0
+ 132.5n 0 132.525n 0.3 135n 0.3 135.025n 0 137.5n 0 137.525n 0.3 140n 0.3 140.025n 0 142.5n 0
+ 142.525n 0.3 145n 0.3 145.025n 0 147.5n 0 147.525n 0.3 150n 0.3 150.025n 0 152.5n 0 152.525n 0.3
+ 155n 0.3 155.025n 0 157.5n 0 157.525n 0.3 160n 0.3 160.025n 0 162.5n 0 162.525n 0.3 165n 0.3
+ 165.025n 0 167.5n 0 167.525n 0.3 170n 0.3 170.025n 0 172.5n 0 172.525n 0.3 175n 0.3 175.025n 0
+ 177.5n 0 177.525n 0.3)
vref_n vdd33 ref_src_n pwl(0 0 65n 0 65.025n 0.3 67.5n 0.3 67.525n 0 70n 0 70.025n 0.3 72.5n 0.3
+ 72.525n 0 75n 0 75.025n 0.3 77.5n 0.3 77.525n 0 80.02n 0 80.045n 0.3 82.52n 0.3 82.545n 0 85.01n 0
+ 85.035n 0.3 87.51n 0.3 87.535n 0 89.99n 0 90.015n 0.3 92.49n 0.3 92.515n 0 94.98n 0 95.005n 0.3
+ 97.48n 0.3 97.505n 0 99.8n 0 99.825n 0.3 102.3n 0.3 102.325n 0 105.2n 0 105.225n 0.3 107.7n 0.3
+ 107.725n 0 110n 0 110.025n 0.3 112.5n 0.3 112.525n 0 115n 0 115.025n 0.3 117.5n 0.3 117.525n 0 120n 0
+ 120.025n 0.3 122.5n 0.3 122.525n 0 125n 0 125.025n 0.3 127.5n 0.3 127.525n 0 130n 0 130.025n 0.3
+ 132.5n 0.3 132.525n 0 135n 0 135.025n 0.3 137.5n 0.3 137.525n 0 140n 0 140.025n 0.3 142.5n 0.3
+ 142.525n 0 145n 0 145.025n 0.3 147.5n 0.3 147.525n 0 150n 0 150.025n 0.3 152.5n 0.3 152.525n 0
+ 155n 0 155.025n 0.3 157.5n 0.3 157.525n 0 160n 0 160.025n 0.3 162.5n 0.3 162.525n 0 165n 0
+ 165.025n 0.3 167.5n 0.3 167.525n 0 170n 0 170.025n 0.3 172.5n 0.3 172.525n 0 175n 0 175.025n 0.3
+ 177.5n 0.3 177.525n 0)

* CML buffers from 50 ohm sources, 20 fF of wire on each net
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

* detector inputs as in the top cell
xtie open_p open_n vbn vdd33 0 cml_tie
copen_p open_p 0 10f
copen_n open_n 0 10f
xin_ref ref_p ref_n open_p open_n ref_pfd vbn vdd33 vdd 0 pfd_in
xin_fb fb_p fb_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
cref_pfd ref_pfd 0 5f
cfb_pfd fb_pfd 0 5f

* Detector and pump, enabled at 60 ns after the mirrors have settled
ven en 0 pwl(0 0 60n 0 60.05n {vdd})
vskip skip 0 0
xsel_buf sel_p sel_n selb_p selb_n vbn vdd33 0 cml_buf
xsel_cmos selb_p selb_n sel_cmos vbn vdd33 vdd 0 cml2cmos
csel_cmos sel_cmos 0 5f
xpfd ref_pfd fb_pfd sel_cmos en skip up dn vdd 0 pfd
cup up 0 5f
cdn dn 0 5f
vicp0 icp0 0 {vdd*bit(icp_code, 0)}
vicp1 icp1 0 {vdd*bit(icp_code, 1)}
vicp2 icp2 0 {vdd*bit(icp_code, 2)}
xcp up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 en pump vbn vdd 0 cp
cpump pump 0 5f

* trim 64, then 0, 32, 96 and 127 for two cycles each in cycles 9 to 16
vtrim0 trim0 0 pwl(0 0 137.5n 0 137.55n {vdd} 147.5n {vdd} 147.55n 0)
vtrim1 trim1 0 pwl(0 0 137.5n 0 137.55n {vdd} 147.5n {vdd} 147.55n 0)
vtrim2 trim2 0 pwl(0 0 137.5n 0 137.55n {vdd} 147.5n {vdd} 147.55n 0)
vtrim3 trim3 0 pwl(0 0 137.5n 0 137.55n {vdd} 147.5n {vdd} 147.55n 0)
vtrim4 trim4 0 pwl(0 0 137.5n 0 137.55n {vdd} 147.5n {vdd} 147.55n 0)
vtrim5 trim5 0 pwl(0 0 117.5n 0 117.55n {vdd} 147.5n {vdd} 147.55n 0)
vtrim6 trim6 0 pwl(0 {vdd} 107.5n {vdd} 107.55n 0 127.5n 0 127.55n {vdd})

* filter with its preset off, vctrl held at vctrl_v, then 0.40 V (cycles 17 to 19) and 0.70 V (20 to 22)
vlow low 0 0
xfilt vctrl pump low low low low low low low low vdd 0 cfilt
vhold vctrl 0 pwl(0 {vctrl_v} 147.5n {vctrl_v} 148.5n 0.40 162.5n 0.40 163.5n 0.70)

.control
tran 2p 179n 0 10p

* Charge into vctrl around each reference edge, from 1 ns before it to 2.4 ns
* after it. The trim and vctrl steps fall 2.5 ns after an edge, outside every
* window, so the charge that they move into the filter is not counted. At the
* slow corner an event ends about 1.4 ns after its edge and the charge left on
* the pump's side of the isolation switch reaches vctrl over the next ns, so a
* window that ends at 1.5 ns cuts off a part that moves with vctrl.
let cycles = 23
let charge = vector(cycles)
let k = 0
while k < cycles
  let t_from = 64n + k*5n
  let t_to = t_from + 3.4n
  meas tran q_cycle integ i(vhold) from=$&t_from to=$&t_to
  let charge[k] = q_cycle*1e15
  let k = k + 1
end
meas tran q_enable integ i(vhold) from=59n to=61.5n

* Current into vctrl between events, 2.5 to 4.8 ns after the edges of the
* settled zero-error cycles 1 and 2 at vctrl_v
meas tran q_quiet1 integ i(vhold) from=72.5n to=74.8n
meas tran q_quiet2 integ i(vhold) from=77.5n to=79.8n
let i_between_na = (q_quiet1 + q_quiet2)/4.6n*1e9

* Excursion of vctrl inside those cycles, from 1 ns before the edge to 4 ns
* after it, as the swing of the running charge over the filter's 0.45 pF and
* the pump's own load on out. That load is 0.19 pF, from an AC run of the
* pump alone at 200 to 400 MHz (tt, vctrl 0.55 V, icp code 3, switches off).
let c_node = 0.64p
let q_run = integ(i(vhold))
let swing = vector(2)
let k = 0
while k < 2
  let t_from = 69n + k*5n
  let in_cycle = (time ge t_from) and (time le t_from + 5n)
  let q_high = vecmax(q_run*in_cycle - 1*(1 - in_cycle))
  let q_low = vecmin(q_run*in_cycle + 1*(1 - in_cycle))
  let swing[k] = q_high - q_low
  let k = k + 1
end
let excursion_mv = vecmax(swing)/c_node*1e3

* balance point and gain from the five errors near zero
let errors = vector(5)
let points = vector(5)
let errors[0] = -20
let errors[1] = -10
let errors[2] = 0
let errors[3] = 10
let errors[4] = 20
let points[0] = charge[3]
let points[1] = charge[4]
let points[2] = charge[1]
let points[3] = charge[5]
let points[4] = charge[6]
let q_mean = mean(points)
let slope = mean(errors*(points - q_mean))/mean(errors*errors)
let offset_ps = -q_mean/slope

* Icp from the two large errors, each against the nearer small one
let icp_up_ua = (charge[7] - charge[6])/180*1e3
let icp_dn_ua = (charge[3] - charge[8])/180*1e3
let icp_ua = (icp_up_ua + icp_dn_ua)/2
let gain = slope*1e3/icp_ua
let icp_eff_ua = slope*1e3

* overlap of up and dn at zero error
let t_start = 69n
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
let overlap_ps = (first_fall - last_rise)*1e12

* trim read as a move of the balance point from code 64
let q_zero = charge[1]
let reach_low = -(charge[10] - q_zero)/slope
let reach_high = -(charge[16] - q_zero)/slope
let trim_step_ps = (reach_high - reach_low)/127

* settling checks
let q_settle = charge[2] - charge[1]
let q_enable_fc = q_enable*1e15
meas tran dump_055 find v(xcp.dump) at=147.4n
meas tran dump_040 find v(xcp.dump) at=162.4n
meas tran dump_070 find v(xcp.dump) at=177.4n
meas tran match_v find v(xcp.match) at=147.4n
let dump_error_mv = (dump_055 - v(vctrl)[0])*1e3

let q_m20 = charge[3]
let q_m10 = charge[4]
let q_p10 = charge[5]
let q_p20 = charge[6]
let q_t0 = charge[10]
let q_t32 = charge[12]
let q_t96 = charge[14]
let q_t127 = charge[16]
let q_v040 = charge[19]
let q_v070 = charge[22]
let q_v040_first = charge[17]
let q_v040_second = charge[18]
let q_v070_first = charge[20]
let q_v070_second = charge[21]
let dump_040_mv = (dump_040 - 0.40)*1e3
let dump_070_mv = (dump_070 - 0.70)*1e3
echo "offset_ps = $&offset_ps"
echo "gain = $&gain"
echo "icp_ua = $&icp_ua"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_eff_ua = $&icp_eff_ua"
echo "overlap_ps = $&overlap_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_reach_low_ps = $&reach_low"
echo "trim_reach_high_ps = $&reach_high"
echo "q_err_m20_fc = $&q_m20"
echo "q_err_m10_fc = $&q_m10"
echo "q_err_0_fc = $&q_zero"
echo "q_err_p10_fc = $&q_p10"
echo "q_err_p20_fc = $&q_p20"
echo "q_v040_fc = $&q_v040"
echo "q_v055_fc = $&q_zero"
echo "q_v070_fc = $&q_v070"
echo "q_v040_first_fc = $&q_v040_first"
echo "q_v040_second_fc = $&q_v040_second"
echo "q_v070_first_fc = $&q_v070_first"
echo "q_v070_second_fc = $&q_v070_second"
echo "q_trim000_fc = $&q_t0"
echo "q_trim032_fc = $&q_t32"
echo "q_trim064_fc = $&q_zero"
echo "q_trim096_fc = $&q_t96"
echo "q_trim127_fc = $&q_t127"
echo "q_settle_fc = $&q_settle"
echo "q_enable_fc = $&q_enable_fc"
echo "dump_error_v055_mv = $&dump_error_mv"
echo "dump_error_v040_mv = $&dump_040_mv"
echo "dump_error_v070_mv = $&dump_070_mv"
echo "match_gate_v = $&match_v"
echo "i_between_na = $&i_between_na"
echo "excursion_mv = $&excursion_mv"
rusage totcputime
.endc
.end
