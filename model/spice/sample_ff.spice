* behavioural view: fb sampled on the rising reference edge
.subckt sample_ff ref_p ref_n fb_p fb_n early vbn vdd33 vdd vss
Bref refd vss V = v(ref_p) - v(ref_n)
Bfb fbd vss V = v(fb_p) - v(fb_n)
Ain [refd fbd] [ref fb] cml_in
Aff fb ref NULL NULL q qb flop
Aout [q] [early] cmos_out
.model cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model cmos_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends
