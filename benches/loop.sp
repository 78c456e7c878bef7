foydl whole transistor deck at 3.2 GHz
* The fields between at-signs are filled in by the loop benches for each run.
.include @HEADER@
.include @NETLIST@
* kit cells that parent cells use by name; repeated definitions are ignored
.include @STDCELLS@
@PARENTS@

* Both supplies ramp up together over @RAMP_NS@ ns. The HBT and thin-gate
* ratings are judged over the whole run, power-up included.
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vdd33 vdd33 0 pwl(0 0 @RAMP@ {vdd33})

* reference through 50 ohm with 100 ps edges
@REFERENCE@
Rref ref_src ref_in 50

* static codes through 1 kohm
.param band=@BAND@ icp=@ICP@ trim=@TRIM@ nsel=@NSEL@
Vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vn0 n0 0 {vdd*(floor(nsel/1)-2*floor(nsel/2))}
Vn1 n1 0 {vdd*(floor(nsel/2)-2*floor(nsel/4))}
Vi0 i0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
Vi1 i1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
Vi2 i2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
Vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt5 t5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
Vt6 t6 0 {vdd*(floor(trim/64)-2*floor(trim/128))}
@PRESET_SOURCES@
Vrst rst 0 {vdd}
Viso iso 0 0
Vstb stb 0 0
Rb0 b0 band0 1k
Rb1 b1 band1 1k
Rb2 b2 band2 1k
Rb3 b3 band3 1k
Rn0 n0 nsel0 1k
Rn1 n1 nsel1 1k
Ri0 i0 icp0 1k
Ri1 i1 icp1 1k
Ri2 i2 icp2 1k
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rt5 t5 trim5 1k
Rt6 t6 trim6 1k
Rp0 p0 preset0 1k
Rp1 p1 preset1 1k
Rp2 p2 preset2 1k
Rp3 p3 preset3 1k
Rp4 p4 preset4 1k
Rp5 p5 preset5 1k
Rrst rst rst_n 1k
Riso iso iso_in 1k
Rstb stb standby 1k

* sequence from the logic
Vpre pre_src 0 @PRESET_PWL@
Vld load_src 0 @LOAD_PWL@
@INJECT@
Vcap cap_src 0 @CAPTURE_PWL@
@PUMP@
Rpre pre_src preset_en 1k
Rld load_src load 1k
Rinj inj_src inj_en 1k
Rcap cap_src capture 1k
Rpmp pmp_src pump_en 1k

* A cold power-up moves a charged filter by tens of mV through the switches'
* junctions, so the preset DAC holds vctrl through power-up instead. When the
* DAC lets go as the pump starts, this charge moves vctrl the rest of the way
* from the DAC's step to the value wanted, as an .ic would at time zero, within
* 1.3 ns and before the first detector event.
Ikick 0 xdut.vctrl @KICK@

* The pump's replica loop wakes slowly after power-up, so these charge its
* slow nodes to their operating point once the supplies are up.
Ikick_match 0 xdut.xcp.match @KICK_MATCH@
Ikick_dump 0 xdut.xcp.dump @KICK_DUMP@

* sources that a run started in lock adds: the reference's delay, the hold on vctrl
@START_SOURCES@

* The HBTs warm through their thermal networks for tens of ns after power-up,
* so these kick each thermal node to the temperature of its own mean power.
@THERMAL@

* inputs of the logic's synchronisers
Cclk50 clk50 0 5f
Cearly early 0 3f
Cskip skipped 0 3f
Cfcount fcount_clk 0 3f
Cref_ok ref_ok 0 3f

Xdut ref_in clk_out_p clk_out_n clk50 early skipped fcount_clk ref_ok rst_n
+ band0 band1 band2 band3 nsel0 nsel1 icp0 icp1 icp2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso_in
+ inj_en capture load pump_en standby vdd33 vdd 0 foydl

* serializer clock input with its own bias
Xlbias 0 lvbn vdd33 vdd 0 bias
Xload clk_out_p clk_out_n lvbn vdd33 0 serializer_load

.ic @IC@
.options method=trap interp @SOLVER@
.save @SAVES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
@TRAN@
wrdata @WAVES@ @COLUMNS@
@RATINGS@
quit
.endc
.end
