* tri-state phase-frequency detector
.subckt pfd ref fb sel en skip up dn vdd vss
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
XCreset reset_n vss cap_cmim w=2u l=2u                      $ 6 fF, sets the overlap with the lone stack's drain
Xboth both_n up dn vdd vss sg13g2_nand2_1
XCboth both_n vss cap_cmim w=5.2u l=5.2u                    $ 40 fF, both flop edges arrive together
Xhold skip_n skip vdd vss sg13g2_inv_1
XChold skip_n vss cap_cmim w=3.2u l=3.2u                    $ 15 fF
Xgate stretch en skip_n both_n vdd vss sg13g2_nand3_1       $ both_n on the lowest NMOS, off the output
XCgate stretch vss cap_cmim w=3.2u l=3.2u                   $ 15 fF

* Lone reset at the end of the select window. win_n rises three gates after
* sel's image falls, by when a normal event has set both flops, and the stack
* then pulls reset_n down past the delay that sets the overlap if either flop
* is still clear. It reads the flops' complements, each through two small
* inverters of its own, which still lead Q, because both_n comes too late.
* With the stack's gates on Q_N directly, the load on each Q_N changed with the
* other flop's state, which reached Q through the flop's shared inner node and
* cost the detector 8 % of its gain at slow. win_n sits at the top, so reset_n
* never shares charge with the stack's emptied inner nodes while the flops are
* being set.
* arm rises only after win_n has fallen, so the stack never conducts at the
* window's start, when up may hold a late ring's pull-in, and it ends the
* reset about 0.4 ns later.
Xsel_n sel_n sel vdd vss sg13g2_inv_1
Xwin win sel_n vdd vss sg13g2_inv_1
Xwin_n win_n win vdd vss sg13g2_inv_2                          $ drives the stack's 16 fF top gate
Xup_q up_q up_n vdd vss sg13g2_inv_1                          $ one fixed gate on each Q_N
Xup_clear up_clear up_q vdd vss sg13g2_inv_1
Xdn_q dn_q dn_n vdd vss sg13g2_inv_1
Xdn_clear dn_clear dn_q vdd vss sg13g2_inv_1
XMarm hold_arm win vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ empties hold_arm inside the window
XRarm vdd hold_arm vss rppd w=1u l=38.5u b=0                  $ 10 kohm, sets the pulse width
XCarm hold_arm vss cap_cmim w=4u l=4u                         $ 24 fF
Xarm arm win_n hold_arm vdd vss sg13g2_nand2_1
XMlone_top reset_n win_n lone_a vss sg13_lv_nmos w=8u l=0.13u ng=2  $ wins over a21oi's two series PMOS at once
XMlone_up lone_a up_clear lone_b vss sg13_lv_nmos w=4u l=0.13u ng=1    $ half the top
XMlone_dn lone_a dn_clear lone_b vss sg13_lv_nmos w=4u l=0.13u ng=1
XMlone_low lone_b arm vss vss sg13_lv_nmos w=8u l=0.13u ng=2          $ as the top device
.ends pfd
