* tri-state phase-frequency detector
.subckt pfd ref fb en skip up dn vdd vss
Xup up up_n ref vdd reset_n vdd vss sg13g2_dfrbp_2          $ x2 drive for the pump's switch gates
Xdn dn dn_n fb vdd reset_n vdd vss sg13g2_dfrbp_2

* Reset path. The buffer stretches the reset pulse, because the nand releases
* it as soon as the faster flop has cleared.
Xboth both_n up dn vdd vss sg13g2_nand2_1
Xdelay both_d both_n vdd vss sg13g2_buf_1                  $ about 40 ps
Xhold skip_n skip vdd vss sg13g2_inv_1
Xgate reset_n both_d en skip_n vdd vss sg13g2_and3_1
.ends pfd
