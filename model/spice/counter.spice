* behavioural view: one cycle of tc in every 16 ring cycles
.subckt counter clk_p clk_n nsel0 nsel1 tc_p tc_n vbn vdd33 vdd vss
Bc cd vss V = v(clk_p) - v(clk_n)
Aclk [cd] [clock] cml_in
Adiv clock tc count16
Ainv tc tcb flip
Aout [tc] [level] unit_out
Bp tc_p vss V = v(vdd33) - 0.3 + 0.3 * v(level)
Bn tc_n vss V = v(vdd33) - 0.3 * v(level)
.model cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model count16 d_fdiv(div_factor=16 high_cycles=1 i_count=0 rise_delay=30p fall_delay=30p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
.model unit_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends
