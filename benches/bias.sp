bias: unit current, standby and wake
.options method=trap

* cold power-up as in the whole-deck runs, every node starting at 0 V (uic)
vsupply vdd33 0 pwl(0 0 0.2n 0 0.7n {vdd33})
vcore vdd 0 pwl(0 0 0.2n {vdd})

* standby low at power-up, asserted at 100 ns and released at 300 ns
vstandby standby_source 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
rstandby standby_source standby 1k

xbias standby vbn vdd33 vdd 0 bias

* reference unit and the other 149 units of the chip's tails, drains rising with vdd33
vunit unit_drain 0 pwl(0 0 0.2n 0 0.7n 1.5)
xunit unit_drain vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2
vtails tail_drain 0 pwl(0 0 0.2n 0 0.7n 1.5)
xtails tail_drain vbn 0 0 sg13_hv_nmos w=1490u l=1u ng=298

.control
tran 10p 600n 0 20p uic

* operating point at the end of each active window
* Currents are averaged because trap rings on the source currents.
meas tran unit_a avg i(vunit) from=550n to=600n
meas tran active_supply avg i(vsupply) from=550n to=600n
meas tran active_core avg i(vcore) from=550n to=600n
meas tran vbn_v find v(vbn) at=600n
meas tran cold_v find v(vbn) at=99n
let unit_current_ua = -unit_a*1e6
let supply_current_ua = -(active_supply+active_core)*1e6

* standby
meas tran standby_vbn find v(vbn) at=290n
meas tran standby_supply avg i(vsupply) from=200n to=290n
meas tran standby_core avg i(vcore) from=200n to=290n
let standby_current_ua = -(standby_supply+standby_core)*1e6

* wake: the last time vbn crosses the edge of its 1 % band
let cold_error = abs(v(vbn)-cold_v)/cold_v
let release_error = abs(v(vbn)-vbn_v)/vbn_v
let cold_settled = -1
let release_settled = -1
meas tran cold_settled when cold_error=0.01 cross=last from=0.7n to=99n
meas tran release_settled when release_error=0.01 cross=last from=300n to=600n
let wake_ns = (cold_settled-0.7n)*1e9
let wake_standby_ns = (release_settled-300n)*1e9
if cold_settled < 0
  let wake_ns = -1
end
if release_settled < 0
  let wake_standby_ns = -1
end

echo "unit_current_ua = $&unit_current_ua"
echo "vbn_v = $&vbn_v"
echo "supply_current_ua = $&supply_current_ua"
echo "standby_vbn_v = $&standby_vbn"
echo "standby_current_ua = $&standby_current_ua"
echo "settle_ns = $&wake_standby_ns"
echo "wake_ns = $&wake_ns"
echo "wake_standby_ns = $&wake_standby_ns"
wrdata bias_wave.txt v(vbn) v(xbias.vref) v(xbias.x) v(xbias.pg) v(xbias.start) v(xbias.low) v(xbias.kg)
.endc
.end
