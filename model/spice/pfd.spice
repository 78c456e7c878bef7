* behavioural view: tri-state detector with 300 ps reset delay, reset while en is low
.subckt pfd ref fb en up dn vdd vss
Ain [ref fb en] [r f e] cmos_in
Ahi one high
Aup one r NULL rst upd upb flop
Adn one f NULL rst dnd dnb flop
Aboth [upd dnd] both gate2
Adly both bothd hold
Aoff e eb flip
Aor [bothd eb] rst either
Aout [upd dnd] [up dn] cmos_out
.model cmos_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1p)
.model flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=60p fall_delay=60p ic=0)
.model gate2 d_and(rise_delay=40p fall_delay=40p)
.model hold d_buffer(rise_delay=200p fall_delay=200p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=20p fall_delay=20p)
.model cmos_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
