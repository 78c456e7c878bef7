* translator: CML-to-CMOS levels and pulse response at -40 C and 125 C
.include $ROOT/cells/pfd_in.spice
.options method=trap

* cold start: the operating point fails hot at tt, so supplies ramp and the run starts with uic
vdd vdd 0 pwl(0 0 0.2n {vdd})
vdd33 vdd33 0 pwl(0 0 0.2n 0 0.7n {vdd33})
* bias stand-in, one unit into a diode
ibias vdd33 vbn 100u
xbias_diode vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* a 120 ps pulse at 9 ns and a 2.5 ns pulse at 12 ns, after the cold start has settled,, through 50 ohm and 10 fF
.param lo={vdd33-0.3}
vin_p src_p 0 pwl(0 0 0.2n 0 0.7n {lo} 9n {lo} 9.025n {vdd33} 9.12n {vdd33} 9.145n {lo} 12n {lo} 12.025n {vdd33} 14.5n {vdd33} 14.525n {lo})
vin_n src_n 0 pwl(0 0 0.2n 0 0.7n {vdd33} 9n {vdd33} 9.025n {lo} 9.12n {lo} 9.145n {vdd33} 12n {vdd33} 12.025n {lo} 14.5n {lo} 14.525n {vdd33})
rin_p src_p in_p 50
rin_n src_n in_n 50
cin_p in_p 0 10f
cin_n in_n 0 10f
* measurement only
bdiff in_diff 0 v=v(in_p)-v(in_n)

* cml2cmos alone, into a kit flip-flop clock. The load flops are held in reset
* so that the operating point has one solution.
xc2c in_p in_n c2c_out vbn vdd33 vdd 0 cml2cmos
xload q q_n c2c_out vdd 0 vdd 0 sg13g2_dfrbp_1
cload c2c_out 0 5f

* the same input through a pfd_in with its gate held open
xtie tie_hi tie_lo vbn vdd33 0 cml_tie
xpin in_p in_n tie_hi tie_lo pin_out vbn vdd33 vdd 0 pfd_in
xpin_load pq pq_n pin_out vdd 0 vdd 0 sg13g2_dfrbp_1
cpin pin_out 0 5f


.control
set wr_singlescale
foreach celsius 125 -40
  set temp=$celsius
  tran 1p 16n 0 1p uic
  meas tran in_hi find v(in_p) at=13n
  meas tran in_lo find v(in_n) at=13n
  meas tran gate_max max v(xc2c.lp) from=8n
  meas tran gate_min min v(xc2c.lp) from=8n
  meas tran c2c_hi find v(c2c_out) at=13n
  meas tran c2c_lo find v(c2c_out) at=11.5n
  meas tran pin_hi find v(pin_out) at=13n
  meas tran pin_lo find v(pin_out) at=11.5n
  meas tran t_in1 when v(in_diff)=0 rise=1 td=8.9n
  meas tran t_in2 when v(in_diff)=0 rise=1 td=11.9n
  meas tran c2c_r1 when v(c2c_out)=0.6 rise=1 td=8.9n
  meas tran c2c_f1 when v(c2c_out)=0.6 fall=1 td=9n
  meas tran c2c_r2 when v(c2c_out)=0.6 rise=1 td=11.9n
  meas tran pin_r1 when v(pin_out)=0.6 rise=1 td=8.9n
  meas tran pin_f1 when v(pin_out)=0.6 fall=1 td=9n
  meas tran pin_r2 when v(pin_out)=0.6 rise=1 td=11.9n
  let c2c_delay = (c2c_r1-t_in1)*1e12
  let c2c_shift = (c2c_r2-t_in2-c2c_r1+t_in1)*1e12
  let c2c_width = (c2c_f1-c2c_r1)*1e12
  let pin_delay = (pin_r1-t_in1)*1e12
  let pin_shift = (pin_r2-t_in2-pin_r1+t_in1)*1e12
  let pin_width = (pin_f1-pin_r1)*1e12
  let settled = time ge 8n
  let vce_list = vector(7)
  let vce_list[0] = vecmax((v(vdd33)-v(xpin.gf_p))*settled)
  let vce_list[1] = vecmax((v(vdd33)-v(xpin.gf_n))*settled)
  let vce_list[2] = vecmax((v(xpin.y_n)-v(xpin.xgate.upper))*settled)
  let vce_list[3] = vecmax((v(xpin.y_p)-v(xpin.xgate.upper))*settled)
  let vce_list[4] = vecmax((v(xpin.y_p)-v(xpin.xgate.cascode))*settled)
  let vce_list[5] = vecmax((v(xpin.xgate.upper)-v(xpin.xgate.tail))*settled)
  let vce_list[6] = vecmax((v(xpin.xgate.cascode)-v(xpin.xgate.tail))*settled)
  let vce_max = vecmax(vce_list)
  if $celsius < 0
    set tag = cold
  else
    set tag = hot
  end
  echo "in_high_v_$tag = $&in_hi"
  echo "in_low_v_$tag = $&in_lo"
  echo "thin_gate_max_v_$tag = $&gate_max"
  echo "thin_gate_min_v_$tag = $&gate_min"
  echo "c2c_out_high_v_$tag = $&c2c_hi"
  echo "c2c_out_low_v_$tag = $&c2c_lo"
  echo "c2c_delay_ps_$tag = $&c2c_delay"
  echo "c2c_width_ps_$tag = $&c2c_width"
  echo "c2c_rise_shift_ps_$tag = $&c2c_shift"
  echo "pfd_in_out_high_v_$tag = $&pin_hi"
  echo "pfd_in_out_low_v_$tag = $&pin_lo"
  echo "pfd_in_delay_ps_$tag = $&pin_delay"
  echo "pfd_in_width_ps_$tag = $&pin_width"
  echo "pfd_in_rise_shift_ps_$tag = $&pin_shift"
  echo "vce_max_v_$tag = $&vce_max"
  destroy all
end
rusage totcputime
.endc
.end
