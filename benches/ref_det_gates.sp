ref_det_gates: thin-gate voltages of the reference detector, power-up with 2 ns ramps
.options method=trap

* supplies ramp up from zero, since the bias has a second, dead operating point
vsupply vdd33 0 pwl(0 0 2n {vdd33})
vcore vdd 0 pwl(0 0 2n {vdd})
vrx rx_supply 0 pwl(0 0 2n {vdd})
vdet det_supply 0 pwl(0 0 2n {vdd})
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
save all
tran 2p 120n 0 2p
let up_window = time lt 4n
let run_window = time gt 4n
define larger(a, b) (a + b + abs(a - b))/2

* every gate node of the detector and its input, power-up and running
let worst = 0
foreach n ref_cmos xdet.ref_slow xdet.ref_late_n xdet.charge_n xdet.hold xdet.sense xdet.active ref_ok xdet.xb.net1
  let power_up = vecmax(v($n)*up_window)
  let running = vecmax(v($n)*run_window)
  let worst = larger(worst, larger(power_up, running))
  echo "peak $n power_up $&power_up running $&running"
end
echo "thin_gate_max_v = $&worst"

* charge pulse after the edge at 62 ns, and the timing node while running
meas tran pulse_fall when v(xdet.charge_n)=0.6 fall=1 td=62n
meas tran pulse_rise when v(xdet.charge_n)=0.6 rise=1 td=62n
let pulse_ps = (pulse_rise - pulse_fall)*1e12
echo "pulse_ps = $&pulse_ps"
meas tran hold_min min v(xdet.hold) from=30n to=100n
echo "hold_min_v = $&hold_min"
wrdata ref_det_waves v(ref_cmos) v(xdet.ref_slow) v(xdet.ref_late_n) v(xdet.charge_n) v(xdet.hold) v(vdd)
.endc
.end
