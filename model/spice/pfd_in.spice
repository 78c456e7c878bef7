* behavioural view: d AND g, stretched to 300 ps at 1.2 V
.subckt pfd_in d_p d_n g_p g_n out vbn vdd33 vdd vss
Bd dd vss V = v(d_p) - v(d_n)
Bg gd vss V = v(g_p) - v(g_n)
Ain [dd gd] [d g] cml_in
Aand [d g] x gate2
Adly x xd hold
Aor [x xd] y either
Aout [y] [out] cmos_out
.model cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model gate2 d_and(rise_delay=30p fall_delay=30p)
.model hold d_buffer(rise_delay=300p fall_delay=1p)
.model either d_or(rise_delay=30p fall_delay=30p)
.model cmos_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
