* sampling flop, early = fb at the rising ref edge, on 1.2 V
.subckt sample_ff ref_p ref_n fb_p fb_n early vbn vdd33 vdd vss

* The buffer on ref covers the master's setup time. Without it fb had to
* lead ref by 9 ps to read high, which went straight into the phase error.
Xrb ref_p ref_n rb_p rb_n vbn vdd33 vss cml_buf
Xref rb_p rb_n rf_p rf_n vbn vdd33 vss cml_ef

* master open while ref is low, so fb is held from the rising ref edge
Xmq fb_p fb_n rf_n rf_p mq_p mq_n vbn vdd33 vss cml_latch
Xq mq_p mq_n rf_p rf_n q_p q_n vbn vdd33 vss cml_latch

Xout q_p q_n early vbn vdd33 vdd vss cml2cmos
.ends sample_ff
