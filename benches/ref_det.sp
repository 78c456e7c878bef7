ref_det: reference activity detector behind ref_rx, with stops low and high and a missing pulse
.options method=trap

* supplies ramp up from zero, since the bias has a second, dead operating point
vsupply vdd33 0 pwl(0 0 5n {vdd33})
vcore vdd 0 pwl(0 0 5n {vdd})
vrx rx_supply 0 pwl(0 0 5n {vdd})
vdet det_supply 0 pwl(0 0 5n {vdd})
vstandby standby 0 0
vreset rst_n 0 pwl(0 0 20n 0 20.1n {vdd})

* Reference at 200 MHz through 50 ohm and the pad, rising edges at 2 ns + 5k ns. The run gate
* and the high gate switch in the middle of a steady phase, so every edge seen keeps 100 ps.
* Stops: the edge at 102 ns is missing, stopped low after 197 ns until 302 ns, stopped high
* after 397 ns, the next rising edge at 502 ns.
vclock clock 0 pulse(0 1 2n 100p 100p 2.4n 5n)
vrun run 0 pwl(0 0 15.8n 0 15.9n 1 100.8n 1 100.9n 0 105.8n 0 105.9n 1 200.8n 1 200.9n 0 300.8n 0
+ 300.9n 1 398.3n 1 398.4n 0 498.3n 0 498.4n 1)
vhigh high 0 pwl(0 0 398.3n 0 398.4n 1 498.3n 1 498.4n 0)
bref ref_source 0 v = {vdd}*(v(clock)*v(run) + v(high))
rsource ref_source ref_in 50
cpad ref_in 0 0.3p

* receiver and the loads on ref_cmos in the top cell
xbias standby vbn vdd33 vdd 0 bias
xrx ref_in ref_cmos rx_supply 0 ref_rx
xconv ref_cmos ref_p ref_n vbn vdd33 vdd 0 cmos2cml
xdiv ref_cmos clk50 rst_n vdd 0 div4
xclk50_load clk50_b clk50 vdd 0 sg13g2_inv_4
cw_ref_cmos ref_cmos 0 5f
xwire_p ref_p 0 cap_cmim w=3.65u l=3.65u
xwire_n ref_n 0 cap_cmim w=3.65u l=3.65u

* detector into a wire and the logic's input gate
xdet ref_cmos ref_ok det_supply 0 ref_det
cw_ref_ok ref_ok 0 20f
xlogic_in ref_ok_n ref_ok vdd 0 sg13g2_inv_1

.control
tran 5p 560n 0 20p

* edges against the detector
meas tran last_low when v(ref_cmos)=0.6 rise=1 td=196n
meas tran fall_low when v(ref_ok)=0.6 fall=1 td=197n
meas tran first_low when v(ref_cmos)=0.6 rise=1 td=300n
meas tran rise_low when v(ref_ok)=0.6 rise=1 td=300n
meas tran last_high when v(ref_cmos)=0.6 rise=1 td=396n
meas tran fall_high when v(ref_ok)=0.6 fall=1 td=397n
meas tran first_high when v(ref_cmos)=0.6 rise=1 td=500n
meas tran rise_high when v(ref_ok)=0.6 rise=1 td=500n

* ref_ok while the reference runs, missing pulse included
meas tran run1_min min v(ref_ok) from=30n to=199n
meas tran run2_min min v(ref_ok) from=305n to=398n
meas tran run3_min min v(ref_ok) from=505n to=560n
meas tran hold_min min v(xdet.hold) from=30n to=199n

* supply of the detector alone, running and stopped
meas tran det_run avg i(vdet) from=150n to=195n
meas tran det_stop avg i(vdet) from=260n to=295n
meas tran supply12 find v(vdd) at=190n

let fall_after_stop_low_ns = (fall_low-last_low)*1e9
let rise_after_return_low_ns = (rise_low-first_low)*1e9
let fall_after_stop_high_ns = (fall_high-last_high)*1e9
let rise_after_return_high_ns = (rise_high-first_high)*1e9
let ref_ok_running_min_v = min(run1_min, min(run2_min, run3_min))
let hold_running_min_v = hold_min
let running_current_ua = -det_run*1e6
let stopped_current_ua = -det_stop*1e6

* every case: high throughout the running stretches, down before the return, up on the first edge
let ok = 1
if ref_ok_running_min_v < 0.9*supply12
  let ok = 0
end
if fall_after_stop_low_ns > 55 | fall_after_stop_high_ns > 55
  let ok = 0
end
if fall_after_stop_low_ns < 15 | fall_after_stop_high_ns < 15
  let ok = 0
end
if rise_after_return_low_ns > 2 | rise_after_return_high_ns > 2
  let ok = 0
end
let ref_det_ok = ok

echo "fall_after_stop_low_ns = $&fall_after_stop_low_ns"
echo "rise_after_return_low_ns = $&rise_after_return_low_ns"
echo "fall_after_stop_high_ns = $&fall_after_stop_high_ns"
echo "rise_after_return_high_ns = $&rise_after_return_high_ns"
echo "ref_ok_running_min_v = $&ref_ok_running_min_v"
echo "hold_running_min_v = $&hold_running_min_v"
echo "running_current_ua = $&running_current_ua"
echo "stopped_current_ua = $&stopped_current_ua"
echo "ref_det_ok = $&ref_det_ok"
rusage time
.endc
.end
