* reference divided by four, two-flop Johnson counter
.subckt div4 in out rst_n vdd vss
XF1 q1 q1_n in q2_n rst_n vdd vss sg13g2_dfrbp_1
XF2 q2 q2_n in q1 rst_n vdd vss sg13g2_dfrbp_1
XB out q2 vdd vss sg13g2_buf_4
.ends
