refpath: ref_rx, cmos2cml into its fan-out, div4
.options method=trap

* supplies ramp up from zero, since the bias has a second, dead operating point
vsupply vdd33 0 pwl(0 0 5n {vdd33})
vcore vdd 0 pwl(0 0 5n {vdd})
vconv conv_supply 0 pwl(0 0 5n {vdd33})
vrx rx_supply 0 pwl(0 0 5n {vdd})
vstandby standby 0 0
vreset rst_n 0 pwl(0 0 150n 0 150.1n {vdd})

* reference through 50 ohm and the pad
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rsource ref_source ref_in 50
cpad ref_in 0 0.3p

xbias standby vbn vdd33 vdd 0 bias
xrx ref_in ref_cmos rx_supply 0 ref_rx
xconv ref_cmos ref_p ref_n vbn conv_supply vdd 0 cmos2cml
xdiv ref_cmos clk50 rst_n vdd 0 div4
xclk50_load clk50_b clk50 vdd 0 sg13g2_inv_4

* ref_cml wire, 20 fF a side
xwire_p ref_p 0 cap_cmim w=3.65u l=3.65u
xwire_n ref_n 0 cap_cmim w=3.65u l=3.65u

* multiplexer A pair, 1 mA
xmux_p mux_n ref_p mux_e 0 npn13G2 Nx=1
xmux_n mux_p ref_n mux_e 0 npn13G2 Nx=1
xmux_tail mux_e vbn 0 0 sg13_hv_nmos w=100u l=1u ng=20
xmux_rp vdd33 mux_p 0 rppd w=2u l=2.1u b=0
xmux_rn vdd33 mux_n 0 rppd w=2u l=2.1u b=0

* pfd_in data pair, 0.5 mA
xpfd_p pfd_n ref_p pfd_e 0 npn13G2 Nx=1
xpfd_n pfd_p ref_n pfd_e 0 npn13G2 Nx=1
xpfd_tail pfd_e vbn 0 0 sg13_hv_nmos w=50u l=1u ng=10
xpfd_rp vdd33 pfd_p 0 rppd w=1u l=2.2u b=0
xpfd_rn vdd33 pfd_n 0 rppd w=1u l=2.2u b=0

* select_ff reference pair, 0.5 mA
xsel_p sel_n ref_p sel_e 0 npn13G2 Nx=1
xsel_n sel_p ref_n sel_e 0 npn13G2 Nx=1
xsel_tail sel_e vbn 0 0 sg13_hv_nmos w=50u l=1u ng=10
xsel_rp vdd33 sel_p 0 rppd w=1u l=2.2u b=0
xsel_rn vdd33 sel_n 0 rppd w=1u l=2.2u b=0

* sample_ff clock followers, 0.4 mA each
xfol_p vdd33 ref_p fol_p 0 npn13G2 Nx=1
xfol_n vdd33 ref_n fol_n 0 npn13G2 Nx=1
xfol_sp fol_p vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
xfol_sn fol_n vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8

.control
tran 2p 200n 0 5p

let ref_cml = v(ref_p)-v(ref_n)
meas tran rx_rise_delay trig v(ref_in) val=0.6 rise=1 td=167n targ v(ref_cmos) val=0.6 rise=1 td=167n
meas tran rx_fall_delay trig v(ref_in) val=0.6 fall=1 td=167n targ v(ref_cmos) val=0.6 fall=1 td=167n
meas tran rx_rise trig v(ref_cmos) val=0.24 rise=1 td=167n targ v(ref_cmos) val=0.96 rise=1 td=167n
meas tran rx_fall trig v(ref_cmos) val=0.96 fall=1 td=167n targ v(ref_cmos) val=0.24 fall=1 td=167n
meas tran conv_rise_delay trig v(ref_cmos) val=0.6 rise=1 td=167n targ ref_cml val=0 rise=1 td=167n
meas tran conv_fall_delay trig v(ref_cmos) val=0.6 fall=1 td=167n targ ref_cml val=0 fall=1 td=167n
meas tran cml_high max ref_cml from=180n to=185n
meas tran cml_low min ref_cml from=180n to=185n
meas tran p_high max v(ref_p) from=180n to=185n
meas tran p_low min v(ref_p) from=180n to=185n
let cml_20 = cml_low+0.2*(cml_high-cml_low)
let cml_80 = cml_low+0.8*(cml_high-cml_low)
meas tran cml_rise trig ref_cml val=cml_20 rise=1 td=167n targ ref_cml val=cml_80 rise=1 td=167n
meas tran cml_fall trig ref_cml val=cml_80 fall=1 td=167n targ ref_cml val=cml_20 fall=1 td=167n
meas tran supply33 find v(vdd33) at=190n
meas tran supply12 find v(vdd) at=190n
meas tran vbn_v find v(vbn) at=190n
meas tran clk50_t1 when v(clk50)=0.6 rise=1
meas tran clk50_t2 when v(clk50)=0.6 rise=2
meas tran clk50_t3 when v(clk50)=0.6 fall=1
meas tran conv_supply avg i(vconv) from=180n to=200n
meas tran rx_supply avg i(vrx) from=180n to=200n

let vq1 = v(ref_n)-v(xconv.tail)
let vq2 = v(ref_p)-v(xconv.tail)
let vq3 = v(xconv.shift_p)-v(xconv.ep)
let vq4 = v(xconv.shift_n)-v(xconv.en)
let vce_p = (vq1+vq2+abs(vq1-vq2))/2
let vce_n = (vq3+vq4+abs(vq3-vq4))/2
meas tran vce_conv_p max vce_p from=170n to=200n
meas tran vce_conv_n max vce_n from=170n to=200n
let vce_mux = v(mux_n)-v(mux_e)
let vce_fol = v(vdd33)-v(fol_p)
meas tran vce_load_mux max vce_mux from=170n to=200n
meas tran vce_load_fol max vce_fol from=170n to=200n

* thin gates of the receiver and of its loads on ref_cmos, over the whole run
meas tran gate_in max v(ref_in)
meas tran gate_a max v(xrx.a)
meas tran gate_b max v(xrx.b)
meas tran gate_c max v(xrx.c)
meas tran gate_out max v(ref_cmos)

let rx_delay_ps = 1e12*(rx_rise_delay+rx_fall_delay)/2
let rx_rise_ps = rx_rise*1e12
let rx_fall_ps = rx_fall*1e12
let conv_rise_delay_ps = conv_rise_delay*1e12
let conv_fall_delay_ps = conv_fall_delay*1e12
let cml_rise_ps = cml_rise*1e12
let cml_fall_ps = cml_fall*1e12
let cml_swing_mv = (cml_high-cml_low)/2*1e3
let ref_p_high_v = p_high
let ref_p_low_v = p_low
let ref_p_drop_mv = (supply33-p_low)*1e3
let clk50_period_ns = (clk50_t2-clk50_t1)*1e9
let clk50_duty_pct = 100*(clk50_t3-clk50_t1)/(clk50_t2-clk50_t1)
let conv_power_mw = -conv_supply*supply33*1e3
let rx_power_mw = -rx_supply*supply12*1e3
let vce_max_v = vce_conv_p
if vce_conv_n > vce_max_v
  let vce_max_v = vce_conv_n
end

* a gate whose meas failed keeps 9 V and fails the figure
let gates = 0*vector(5)+9
let gates[0] = gate_in
let gates[1] = gate_a
let gates[2] = gate_b
let gates[3] = gate_c
let gates[4] = gate_out
let thin_gate_max_v = vecmax(gates)
echo "rx_delay_ps = $&rx_delay_ps"
echo "rx_rise_ps = $&rx_rise_ps"
echo "rx_fall_ps = $&rx_fall_ps"
echo "conv_rise_delay_ps = $&conv_rise_delay_ps"
echo "conv_fall_delay_ps = $&conv_fall_delay_ps"
echo "cml_rise_ps = $&cml_rise_ps"
echo "cml_fall_ps = $&cml_fall_ps"
echo "cml_swing_mv = $&cml_swing_mv"
echo "ref_p_high_v = $&ref_p_high_v"
echo "ref_p_drop_mv = $&ref_p_drop_mv"
echo "clk50_period_ns = $&clk50_period_ns"
echo "clk50_duty_pct = $&clk50_duty_pct"
echo "conv_power_mw = $&conv_power_mw"
echo "rx_power_mw = $&rx_power_mw"
echo "vce_max_v = $&vce_max_v"
echo "thin_gate_max_v = $&thin_gate_max_v"
echo "vbn_v = $&vbn_v"
echo "vce_load_mux_v = $&vce_load_mux"
echo "vce_load_follower_v = $&vce_load_fol"
.endc
.end
