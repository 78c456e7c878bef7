* behavioural view: reference divided by four
.subckt div4 in out rst_n vdd vss
Ain [in] [clock] cmos_in
Adiv clock q count4
Aout [q] [out] cmos_out
.model cmos_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model count4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=50p fall_delay=50p)
.model cmos_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends
