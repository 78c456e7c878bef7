driver: 3.2 GHz from a ring-stage copy into the serializer clock input
.options method=trap

* supplies ramp up from zero, since the bias has a second, dead operating point
vsupply vdd33 0 pwl(0 0 5n {vdd33})
vcore vdd 0 pwl(0 0 5n {vdd})
vdrv drv_supply 0 pwl(0 0 5n {vdd33})
vstandby standby 0 0

xbias standby vbn vdd33 vdd 0 bias

* collector-level stimulus hung from vdd33, 50 % duty, through 50 ohm
vstim_p vdd33 stim_p pulse(0.3 0 0 30p 30p 126.25p 312.5p)
vstim_n vdd33 stim_n pulse(0 0.3 0 30p 30p 126.25p 312.5p)
rstim_p stim_p base_p 50
rstim_n stim_n base_n 50

* ring stage copy, 1.5 mA, drives fb
xring_1 fb_n base_p ring_e 0 npn13G2 Nx=2
xring_2 fb_p base_n ring_e 0 npn13G2 Nx=2
xring_tail ring_e vbn 0 0 sg13_hv_nmos w=150u l=1u ng=30
xring_rp vdd33 fb_p 0 rppd w=3u l=2.1u b=0
xring_rn vdd33 fb_n 0 rppd w=3u l=2.1u b=0
xfb_wire_p fb_p 0 cap_cmim w=3.65u l=3.65u
xfb_wire_n fb_n 0 cap_cmim w=3.65u l=3.65u

* the same stage without the driver, to price its input
xbare_1 bare_n base_p bare_e 0 npn13G2 Nx=2
xbare_2 bare_p base_n bare_e 0 npn13G2 Nx=2
xbare_tail bare_e vbn 0 0 sg13_hv_nmos w=150u l=1u ng=30
xbare_rp vdd33 bare_p 0 rppd w=3u l=2.1u b=0
xbare_rn vdd33 bare_n 0 rppd w=3u l=2.1u b=0
xbare_wire_p bare_p 0 cap_cmim w=3.65u l=3.65u
xbare_wire_n bare_n 0 cap_cmim w=3.65u l=3.65u

xdrv fb_p fb_n clk_out_p clk_out_n vbn drv_supply 0 driver
xload clk_out_p clk_out_n vbn vdd33 0 serializer_load

.control
tran 1p 160n 0 1.5p

let fb = v(fb_p)-v(fb_n)
let bare = v(bare_p)-v(bare_n)
let out = v(clk_out_p)-v(clk_out_n)
meas tran rise1 when out=0 rise=1 td=155n
meas tran fall1 when out=0 fall=1 td=155n
meas tran rise2 when out=0 rise=2 td=155n
meas tran out_high max v(clk_out_p) from=155n to=160n
meas tran out_low min v(clk_out_p) from=155n to=160n
meas tran diff_high max out from=155n to=160n
meas tran diff_low min out from=155n to=160n
let out_20 = diff_low+0.2*(diff_high-diff_low)
let out_80 = diff_low+0.8*(diff_high-diff_low)
meas tran out_rise trig out val=out_20 rise=1 td=155n targ out val=out_80 rise=1 td=155n
meas tran out_fall trig out val=out_80 fall=1 td=155n targ out val=out_20 fall=1 td=155n
meas tran fb_cross when fb=0 rise=1 td=155n
meas tran bare_cross when bare=0 rise=1 td=155n
meas tran drv_delay trig fb val=0 rise=1 td=155n targ out val=0 rise=1 td=155n
meas tran load_tail_min min v(xload.tail) from=155n to=160n
meas tran supply33 find v(vdd33) at=158n
meas tran drv_current avg i(vdrv) from=rise1 to=rise2

* largest Vce over the driver and the load
let v1 = v(clk_out_n)-v(xdrv.tail)
let v2 = v(clk_out_p)-v(xdrv.tail)
let v3 = v(vdd33)-v(xload.ck_p)
let v4 = v(vdd33)-v(xload.ck_n)
let v5 = v(xload.data_e)-v(xload.tail)
let v6 = v(xload.hold_e)-v(xload.tail)
let v7 = v(xload.q_n)-v(xload.data_e)
let v8 = v(xload.q_p)-v(xload.hold_e)
let m12 = (v1+v2+abs(v1-v2))/2
let m34 = (v3+v4+abs(v3-v4))/2
let m56 = (v5+v6+abs(v5-v6))/2
let m78 = (v7+v8+abs(v7-v8))/2
let ma = (m12+m34+abs(m12-m34))/2
let mb = (m56+m78+abs(m56-m78))/2
let vce_all = (ma+mb+abs(ma-mb))/2
meas tran vce_max max vce_all from=150n to=160n
meas tran vce_driver max m12 from=150n to=160n
meas tran vce_follower max m34 from=150n to=160n

let duty_pct = 100*(fall1-rise1)/(rise2-rise1)
let swing_mv = (out_high-out_low)*1e3
let out_rise_ps = out_rise*1e12
let out_fall_ps = out_fall*1e12
let delay_ps = drv_delay*1e12
let input_cost_ps = (fb_cross-bare_cross)*1e12
let load_tail_v = load_tail_min
let power_mw = -drv_current*supply33*1e3
let vce_max_v = vce_max
let vce_driver_v = vce_driver
let vce_follower_v = vce_follower
echo "duty_pct = $&duty_pct"
echo "swing_mv = $&swing_mv"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "delay_ps = $&delay_ps"
echo "input_cost_ps = $&input_cost_ps"
echo "load_tail_v = $&load_tail_v"
echo "power_mw = $&power_mw"
echo "vce_max_v = $&vce_max_v"
echo "vce_driver_v = $&vce_driver_v"
echo "vce_follower_v = $&vce_follower_v"
.endc
.end
