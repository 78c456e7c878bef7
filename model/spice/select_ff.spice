* behavioural view: sample tc on the falling tap2 edge, then gate with tap2
.subckt select_ff tc_p tc_n tap2_p tap2_n ref_p ref_n inj_en sel_p sel_n vbn vdd33 vdd vss
Btc tcd vss V = v(tc_p) - v(tc_n)
Btap tapd vss V = v(tap2_p) - v(tap2_n)
Bref refd vss V = v(ref_p) - v(ref_n)
Ain [tcd tapd refd] [tc tap ref] cml_in
Aen [inj_en] [en] cmos_in
Anr ref refb flip
Ant tap tapb flip
Ad [tc refb en] d gate3
Aff d tapb NULL NULL q qb flop
As [q tap] sel gate2
Asb sel selb flip
Aout [sel] [level] unit_out
Bp sel_p vss V = v(vdd33) - 0.3 + 0.3 * v(level)
Bn sel_n vss V = v(vdd33) - 0.3 * v(level)
.model cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model cmos_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
.model gate3 d_and(rise_delay=10p fall_delay=10p)
.model gate2 d_and(rise_delay=15p fall_delay=15p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model unit_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends
