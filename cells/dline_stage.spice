* One HBT CML delay stage with its load, tail and band bank
.subckt dline_stage in_p in_n out_p out_n itail vgate band0 band1 band2 band3 vdd33 vss

* pair and tail
XQa out_n in_p tail vss npn13G2 Nx=1                      ; 0.6 to 0.7 mA at tt
XQb out_p in_n tail vss npn13G2 Nx=1
XMtail tail itail vss vss sg13_hv_nmos w=28u l=0.7u ng=8       ; 4 x itail

* loads
XRp vdd33 out_p vss rppd w=2u l=5.95u b=0                 ; 800 ohm, above 0.3 V / (4 itail) at every corner, the PMOS trims it
XMloadp out_p vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4   ; triode, about 1.8 mS at Vsg 1.5 V
XRn vdd33 out_n vss rppd w=2u l=5.95u b=0
XMloadn out_n vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4

* band bank, binary weighted on each output
XCp0 out_p out_p_0 cap_cmim w=2.52u l=2.77u               ; unit, about 10.9 fF, 10 % over half of bit 1 for its bleed
XSp0 out_p_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; narrow, so the off bank adds little, R x C near 5 ps
XCp1 out_p out_p_1 cap_cmim w=2.52u l=5.04u
XSp1 out_p_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCp2 out_p out_p_2 cap_cmim w=5.04u l=5.04u
XSp2 out_p_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCp3 out_p out_p_3 cap_cmim w=5.04u l=10.08u
XSp3 out_p_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCn0 out_n out_n_0 cap_cmim w=2.52u l=2.77u
XSn0 out_n_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCn1 out_n out_n_1 cap_cmim w=2.52u l=5.04u
XSn1 out_n_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCn2 out_n out_n_2 cap_cmim w=5.04u l=5.04u
XSn2 out_n_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCn3 out_n out_n_3 cap_cmim w=5.04u l=10.08u
XSn3 out_n_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* plate bleeds
* An open switch leaves its capacitor's bottom plate floating. A supply ramp lifts
* it to 2.6 to 2.9 V, where the switch's drain junction is smaller, and only
* leakage brings it down, over microseconds, so the ring ran 3 % fast after a
* power-up against its own operating point. Each plate bleeds to vss through
* rhigh sized with its capacitor and settles in about 1.3 ns. An open bit then
* weighs a little more, most of all the unit, so the unit capacitor is 10 %
* larger than half of bit 1 to hold the overlap at the 0011 to 0100 carry.
XRbp0 out_p_0 vss vss rhigh w=0.5u l=34u b=0     ; 100 k, unit
XRbp1 out_p_1 vss vss rhigh w=0.5u l=17u b=0     ; 50 k, 2 units
XRbp2 out_p_2 vss vss rhigh w=0.5u l=8.5u b=0    ; 25 k, 4 units
XRbp3 out_p_3 vss vss rhigh w=0.5u l=4.25u b=0   ; 12.5 k, 8 units
XRbn0 out_n_0 vss vss rhigh w=0.5u l=34u b=0
XRbn1 out_n_1 vss vss rhigh w=0.5u l=17u b=0
XRbn2 out_n_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbn3 out_n_3 vss vss rhigh w=0.5u l=4.25u b=0

.ends dline_stage
