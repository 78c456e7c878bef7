translator: detector input pulse widths, CML-to-CMOS levels, thin gates over power-up and standby
.include $ROOT/cells/pfd_in.spice
.options method=trap

* cold power-up, bias held in standby until 3 ns, standby again from 16.9 ns
vdd vdd 0 pwl(0 0 0.2n {vdd})
vdd33 vdd33 0 pwl(0 0 0.2n 0 0.7n {vdd33})
vstandby standby_source 0 pwl(0 0 0.2n {vdd} 3n {vdd} 3.05n 0 16.9n 0 16.95n {vdd})
rstandby standby_source standby 1k
xbias standby vbn vdd33 vdd 0 bias

* CML pulse of a given width every reference cycle, through 50 ohm onto 20 fF of wire.
* The source rides on vdd33, so it never lifts a base above the collectors during the ramp.
.subckt cml_pulse out_p out_n vdd33 width=100p
vp high_p vdd33 pulse(-0.3 0 7n 25p 25p {width-25p} 5n)
vn high_n vdd33 pulse(0 -0.3 7n 25p 25p {width-25p} 5n)
rp high_p out_p 50
rn high_n out_n 50
cp out_p 0 20f
cn out_n 0 20f
.ends cml_pulse

* detector inputs, gate held open, each into a pfd flop clock and wire
xtie open_p open_n vbn vdd33 0 cml_tie
xs0 d0_p d0_n vdd33 cml_pulse width=70p
xs1 d1_p d1_n vdd33 cml_pulse width=100p
xs2 d2_p d2_n vdd33 cml_pulse width=150p
xs3 d3_p d3_n vdd33 cml_pulse width=300p
xs4 d4_p d4_n vdd33 cml_pulse width=2.5n
xin0 d0_p d0_n open_p open_n out0 vbn vdd33 vdd 0 pfd_in
xin1 d1_p d1_n open_p open_n out1 vbn vdd33 vdd 0 pfd_in
xin2 d2_p d2_n open_p open_n out2 vbn vdd33 vdd 0 pfd_in
xin3 d3_p d3_n open_p open_n out3 vbn vdd33 vdd 0 pfd_in
xin4 d4_p d4_n open_p open_n out4 vbn vdd33 vdd 0 pfd_in

* The load flops are held in reset so that the operating point has one solution.
xff0 q0 q0_n out0 vdd 0 vdd 0 sg13g2_dfrbp_2
xff1 q1 q1_n out1 vdd 0 vdd 0 sg13g2_dfrbp_2
xff2 q2 q2_n out2 vdd 0 vdd 0 sg13g2_dfrbp_2
xff3 q3 q3_n out3 vdd 0 vdd 0 sg13g2_dfrbp_2
xff4 q4 q4_n out4 vdd 0 vdd 0 sg13g2_dfrbp_2
cw0 out0 0 5f
cw1 out1 0 5f
cw2 out2 0 5f
cw3 out3 0 5f
cw4 out4 0 5f

* cml2cmos alone with a terminal-count pulse (one ring cycle at 3.2 GHz)
xs5 tc_p tc_n vdd33 cml_pulse width=312p
xc2c tc_p tc_n c2c_out vbn vdd33 vdd 0 cml2cmos
xff5 q5 q5_n c2c_out vdd 0 vdd 0 sg13g2_dfrbp_1
cw5 c2c_out 0 5f

* measurement only
bdiff0 diff0 0 v=v(d0_p)-v(d0_n)
bdiff1 diff1 0 v=v(d1_p)-v(d1_n)
bdiff2 diff2 0 v=v(d2_p)-v(d2_n)
bdiff3 diff3 0 v=v(d3_p)-v(d3_n)
bdiff4 diff4 0 v=v(d4_p)-v(d4_n)
bdiff5 diff5 0 v=v(tc_p)-v(tc_n)

.control
set wr_singlescale
tran 1p 20n 0 1p uic

* delay at the second pulse, input crossing to output rising through 0.6 V,
* and its spread over every width from 70 ps to 2.5 ns
meas tran in0 when v(diff0)=0 rise=2
meas tran in1 when v(diff1)=0 rise=2
meas tran in2 when v(diff2)=0 rise=2
meas tran in3 when v(diff3)=0 rise=2
meas tran in4 when v(diff4)=0 rise=2
meas tran in5 when v(diff5)=0 rise=2
meas tran rise0 when v(out0)=0.6 rise=1 td=11.9n
meas tran rise1 when v(out1)=0.6 rise=1 td=11.9n
meas tran rise2 when v(out2)=0.6 rise=1 td=11.9n
meas tran rise3 when v(out3)=0.6 rise=1 td=11.9n
meas tran rise4 when v(out4)=0.6 rise=1 td=11.9n
meas tran rise5 when v(c2c_out)=0.6 rise=1 td=11.9n
meas tran fall0 when v(out0)=0.6 fall=1 td=11.9n
meas tran fall1 when v(out1)=0.6 fall=1 td=11.9n
meas tran fall2 when v(out2)=0.6 fall=1 td=11.9n
meas tran fall3 when v(out3)=0.6 fall=1 td=11.9n
meas tran fall4 when v(out4)=0.6 fall=1 td=11.9n
meas tran fall5 when v(c2c_out)=0.6 fall=1 td=11.9n
let delays = vector(5)
let delays[0] = (rise0-in0)*1e12
let delays[1] = (rise1-in1)*1e12
let delays[2] = (rise2-in2)*1e12
let delays[3] = (rise3-in3)*1e12
let delays[4] = (rise4-in4)*1e12
let widths = vector(5)
let widths[0] = (fall0-rise0)*1e12
let widths[1] = (fall1-rise1)*1e12
let widths[2] = (fall2-rise2)*1e12
let widths[3] = (fall3-rise3)*1e12
let widths[4] = (fall4-rise4)*1e12
let spread = vecmax(delays)-vecmin(delays)
let width_min = vecmin(widths)
let width_max = vecmax(widths)
let return_margin = (in4+5n-fall4)*1e9
let delay_70 = delays[0]
let delay_100 = delays[1]
let delay_150 = delays[2]
let delay_300 = delays[3]
let delay_2500 = delays[4]
let c2c_delay = (rise5-in5)*1e12
let c2c_width = (fall5-rise5)*1e12

* levels before and inside the second pulse
meas tran pin_low find v(out4) at=11.8n
let pin_at = rise4+0.3n
meas tran pin_high find v(out4) at=pin_at
meas tran c2c_low find v(c2c_out) at=11.8n
let c2c_at = rise5+0.1n
meas tran c2c_high find v(c2c_out) at=c2c_at

* Rising output edges while active, two pulses each. A count other than 2 is a
* missed or a doubled pulse.
let active = time ge 6n and time le 16.9n
let points = length(time)
let edges = vector(6)
let high = (v(out0) gt 0.6)*active
let edges[0] = mean((high[1,points-1]-high[0,points-2]) gt 0.5)*(points-1)
let high = (v(out1) gt 0.6)*active
let edges[1] = mean((high[1,points-1]-high[0,points-2]) gt 0.5)*(points-1)
let high = (v(out2) gt 0.6)*active
let edges[2] = mean((high[1,points-1]-high[0,points-2]) gt 0.5)*(points-1)
let high = (v(out3) gt 0.6)*active
let edges[3] = mean((high[1,points-1]-high[0,points-2]) gt 0.5)*(points-1)
let high = (v(out4) gt 0.6)*active
let edges[4] = mean((high[1,points-1]-high[0,points-2]) gt 0.5)*(points-1)
let high = (v(c2c_out) gt 0.6)*active
let edges[5] = mean((high[1,points-1]-high[0,points-2]) gt 0.5)*(points-1)
let edges_min = vecmin(edges)
let edges_max = vecmax(edges)

* thin gates: divider outputs of every translator, and the first stage of one
let top = v(xc2c.lp)
foreach node xc2c.ln xc2c.ap xc2c.an xin0.xtranslate.lp xin0.xtranslate.ln xin1.xtranslate.lp xin1.xtranslate.ln xin2.xtranslate.lp xin2.xtranslate.ln xin3.xtranslate.lp xin3.xtranslate.ln xin4.xtranslate.lp xin4.xtranslate.ln
  let candidate = v($node)
  let top = top + (candidate-top)*(candidate gt top)
end
let powerup = time le 3n
let standby = time ge 16.9n
let thin_gate_max = vecmax(top)
let thin_gate_powerup = vecmax(top*powerup)
let thin_gate_standby = vecmax(top*standby)

* HBTs of the reference cell while active
let vce_list = vector(7)
let vce_list[0] = vecmax((v(vdd33)-v(xin4.gf_p))*active)
let vce_list[1] = vecmax((v(vdd33)-v(xin4.gf_n))*active)
let vce_list[2] = vecmax((v(xin4.y_n)-v(xin4.upper))*active)
let vce_list[3] = vecmax((v(xin4.y_p)-v(xin4.upper))*active)
let vce_list[4] = vecmax((v(xin4.y_p)-v(xin4.cascode))*active)
let vce_list[5] = vecmax((v(xin4.upper)-v(xin4.tail))*active)
let vce_list[6] = vecmax((v(xin4.cascode)-v(xin4.tail))*active)
let vce_max = vecmax(vce_list)

echo "pfd_in_delay_w70_ps = $&delay_70"
echo "pfd_in_delay_w100_ps = $&delay_100"
echo "pfd_in_delay_w150_ps = $&delay_150"
echo "pfd_in_delay_w300_ps = $&delay_300"
echo "pfd_in_delay_w2500_ps = $&delay_2500"
echo "pfd_in_spread_ps = $&spread"
echo "pfd_in_width_min_ps = $&width_min"
echo "pfd_in_width_max_ps = $&width_max"
echo "pfd_in_return_margin_ns = $&return_margin"
echo "pfd_in_out_high_v = $&pin_high"
echo "pfd_in_out_low_v = $&pin_low"
let edges_w70 = edges[0]
let edges_w100 = edges[1]
let edges_w2500 = edges[4]
let edges_c2c = edges[5]
echo "edges_w70 = $&edges_w70"
echo "edges_w100 = $&edges_w100"
echo "edges_w2500 = $&edges_w2500"
echo "edges_c2c = $&edges_c2c"
echo "edges_per_two_pulses_min = $&edges_min"
echo "edges_per_two_pulses_max = $&edges_max"
echo "c2c_delay_ps = $&c2c_delay"
echo "c2c_width_ps = $&c2c_width"
echo "c2c_out_high_v = $&c2c_high"
echo "c2c_out_low_v = $&c2c_low"
echo "thin_gate_max_v = $&thin_gate_max"
echo "thin_gate_powerup_v = $&thin_gate_powerup"
echo "thin_gate_standby_v = $&thin_gate_standby"
echo "vce_max_v = $&vce_max"
rusage totcputime
.endc
.end
