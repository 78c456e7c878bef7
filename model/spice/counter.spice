* behavioural view: one cycle of tc in every 16 ring cycles
.subckt counter clk_p clk_n nsel0 nsel1 tc_p tc_n vbn vdd33 vdd vss
Bc cd vss V = v(clk_p) - v(clk_n)
Aclk [cd] [clock] cml_in
Adiv clock tc count16
Ainv tc tcb flip
Aout [tc tcb] [tc_p tc_n] cml_out
.model cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model count16 d_fdiv(div_factor=16 high_cycles=1 i_count=0 rise_delay=30p fall_delay=30p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
.model cml_out dac_bridge(out_low=3.0 out_high=3.3 t_rise=20p t_fall=20p)
.ends
