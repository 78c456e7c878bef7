* tri-state phase-frequency detector
.subckt pfd ref fb en skip up dn vdd vss
Xup up up_n ref vdd reset_n vdd vss sg13g2_dfrbp_2          $ x2 drive for the pump's switch gates
Xdn dn dn_n fb vdd reset_n vdd vss sg13g2_dfrbp_2

* Reset path. reset_n falls through a21oi's stacked pair as soon as up and dn
* are both high, and stretch holds it low after the first flop has cleared.
* stretch, en and skip reach reset_n through the gate's other input.
* A kit gate with a light output rises 6 to 12 % over vdd before it falls when
* a fast edge arrives at its input, through the gate-drain capacitance. up and
* dn therefore meet a single NMOS gate drain on reset_n, and each slower node
* carries a MIM capacitor, which also slows the edge it passes on.
Xreset reset_n up dn stretch vdd vss sg13g2_a21oi_1
XCreset reset_n vss cap_cmim w=3.2u l=3.2u                  $ 15 fF, sets the overlap
Xboth both_n up dn vdd vss sg13g2_nand2_1
XCboth both_n vss cap_cmim w=5.2u l=5.2u                    $ 40 fF, both flop edges arrive together
Xhold skip_n skip vdd vss sg13g2_inv_1
XChold skip_n vss cap_cmim w=3.2u l=3.2u                    $ 15 fF
Xgate stretch en skip_n both_n vdd vss sg13g2_nand3_1       $ both_n on the lowest NMOS, off the output
XCgate stretch vss cap_cmim w=3.2u l=3.2u                   $ 15 fF
.ends pfd
