* Four-stage HBT CML delay line with swing replica and band bank
.subckt dline in_p in_n out_p out_n tap2_p tap2_n itail band0 band1 band2 band3 vbn vdd33 vdd vss

* tail mirror
* The mirror keeps the unit's W/L at l=0.7u, which halves the gate area on itail, so the
* tails follow itail after power-up about twice as fast as at l=1u.
XMdiode itail itail vss vss sg13_hv_nmos w=7u l=0.7u ng=2            ; one unit, itail sets it

* stage 1
XQ1a n1n in_p tail1 vss npn13G2 Nx=1                   ; 0.6 to 0.7 mA at tt
XQ1b n1p in_n tail1 vss npn13G2 Nx=1
XMtail1 tail1 itail vss vss sg13_hv_nmos w=28u l=0.7u ng=8        ; 4 x itail
XRn1p vdd33 n1p vss rppd w=2u l=5.95u b=0               ; 800 ohm, above 0.3 V / (4 itail) at every corner, the PMOS trims it
XMloadn1p n1p vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4  ; triode, about 1.8 mS at Vsg 1.5 V
XRn1n vdd33 n1n vss rppd w=2u l=5.95u b=0
XMloadn1n n1n vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4

* stage 2
XQ2a tap2_n n1p tail2 vss npn13G2 Nx=1
XQ2b tap2_p n1n tail2 vss npn13G2 Nx=1
XMtail2 tail2 itail vss vss sg13_hv_nmos w=28u l=0.7u ng=8
XRtap2_p vdd33 tap2_p vss rppd w=2u l=5.95u b=0
XMloadtap2_p tap2_p vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4
XRtap2_n vdd33 tap2_n vss rppd w=2u l=5.95u b=0
XMloadtap2_n tap2_n vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4

* stage 3
XQ3a n3n tap2_p tail3 vss npn13G2 Nx=1
XQ3b n3p tap2_n tail3 vss npn13G2 Nx=1
XMtail3 tail3 itail vss vss sg13_hv_nmos w=28u l=0.7u ng=8
XRn3p vdd33 n3p vss rppd w=2u l=5.95u b=0
XMloadn3p n3p vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4
XRn3n vdd33 n3n vss rppd w=2u l=5.95u b=0
XMloadn3n n3n vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4

* stage 4
XQ4a out_n n3p tail4 vss npn13G2 Nx=1
XQ4b out_p n3n tail4 vss npn13G2 Nx=1
XMtail4 tail4 itail vss vss sg13_hv_nmos w=28u l=0.7u ng=8
XRout_p vdd33 out_p vss rppd w=2u l=5.95u b=0
XMloadout_p out_p vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4
XRout_n vdd33 out_n vss rppd w=2u l=5.95u b=0
XMloadout_n out_n vgate vdd33 vdd33 sg13_hv_pmos w=24u l=0.45u ng=4

* fixed floor after the tap
* With the fan-out buffers the nodes carry about ten band units of their own, so
* band 0 stepped by 9.8 % against a 12 % span. 40 fF on each stage 3 and stage 4
* output keeps every step at least 3 % inside its neighbour's span and lowers
* the bottom band at fast. It sits after tap2 so tap2 leads fb by about 10 ps
* more, which pays for the tap buffer's delay in the select window.
XCfixn3p n3p vss cap_cmim w=5.1u l=5.1u          ; 40 fF
XCfixn3n n3n vss cap_cmim w=5.1u l=5.1u
XCfixout_p out_p vss cap_cmim w=5.1u l=5.1u
XCfixout_n out_n vss cap_cmim w=5.1u l=5.1u

* band bank, binary weighted on every output
XCn1p0 n1p n1p_0 cap_cmim w=2.52u l=2.77u  ; unit, about 10.9 fF, 10 % over half of bit 1 for its bleed
XSn1p0 n1p_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; narrow, so the off bank adds little, R x C near 5 ps
XCn1p1 n1p n1p_1 cap_cmim w=2.52u l=5.04u
XSn1p1 n1p_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCn1p2 n1p n1p_2 cap_cmim w=5.04u l=5.04u
XSn1p2 n1p_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCn1p3 n1p n1p_3 cap_cmim w=5.04u l=10.08u
XSn1p3 n1p_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCn1n0 n1n n1n_0 cap_cmim w=2.52u l=2.77u
XSn1n0 n1n_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCn1n1 n1n n1n_1 cap_cmim w=2.52u l=5.04u
XSn1n1 n1n_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCn1n2 n1n n1n_2 cap_cmim w=5.04u l=5.04u
XSn1n2 n1n_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCn1n3 n1n n1n_3 cap_cmim w=5.04u l=10.08u
XSn1n3 n1n_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCtap2_p0 tap2_p tap2_p_0 cap_cmim w=2.52u l=2.77u
XStap2_p0 tap2_p_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCtap2_p1 tap2_p tap2_p_1 cap_cmim w=2.52u l=5.04u
XStap2_p1 tap2_p_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCtap2_p2 tap2_p tap2_p_2 cap_cmim w=5.04u l=5.04u
XStap2_p2 tap2_p_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCtap2_p3 tap2_p tap2_p_3 cap_cmim w=5.04u l=10.08u
XStap2_p3 tap2_p_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCtap2_n0 tap2_n tap2_n_0 cap_cmim w=2.52u l=2.77u
XStap2_n0 tap2_n_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCtap2_n1 tap2_n tap2_n_1 cap_cmim w=2.52u l=5.04u
XStap2_n1 tap2_n_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCtap2_n2 tap2_n tap2_n_2 cap_cmim w=5.04u l=5.04u
XStap2_n2 tap2_n_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCtap2_n3 tap2_n tap2_n_3 cap_cmim w=5.04u l=10.08u
XStap2_n3 tap2_n_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCn3p0 n3p n3p_0 cap_cmim w=2.52u l=2.77u
XSn3p0 n3p_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCn3p1 n3p n3p_1 cap_cmim w=2.52u l=5.04u
XSn3p1 n3p_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCn3p2 n3p n3p_2 cap_cmim w=5.04u l=5.04u
XSn3p2 n3p_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCn3p3 n3p n3p_3 cap_cmim w=5.04u l=10.08u
XSn3p3 n3p_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCn3n0 n3n n3n_0 cap_cmim w=2.52u l=2.77u
XSn3n0 n3n_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCn3n1 n3n n3n_1 cap_cmim w=2.52u l=5.04u
XSn3n1 n3n_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCn3n2 n3n n3n_2 cap_cmim w=5.04u l=5.04u
XSn3n2 n3n_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCn3n3 n3n n3n_3 cap_cmim w=5.04u l=10.08u
XSn3n3 n3n_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCout_p0 out_p out_p_0 cap_cmim w=2.52u l=2.77u
XSout_p0 out_p_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCout_p1 out_p out_p_1 cap_cmim w=2.52u l=5.04u
XSout_p1 out_p_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCout_p2 out_p out_p_2 cap_cmim w=5.04u l=5.04u
XSout_p2 out_p_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCout_p3 out_p out_p_3 cap_cmim w=5.04u l=10.08u
XSout_p3 out_p_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XCout_n0 out_n out_n_0 cap_cmim w=2.52u l=2.77u
XSout_n0 out_n_0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCout_n1 out_n out_n_1 cap_cmim w=2.52u l=5.04u
XSout_n1 out_n_1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCout_n2 out_n out_n_2 cap_cmim w=5.04u l=5.04u
XSout_n2 out_n_2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCout_n3 out_n out_n_3 cap_cmim w=5.04u l=10.08u
XSout_n3 out_n_3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* plate bleeds
* An open switch leaves its capacitor's bottom plate floating. A supply ramp lifts
* it to 2.6 to 2.9 V, where the switch's drain junction is smaller, and only
* leakage brings it down, over microseconds, so the ring ran 3 % fast after a
* power-up against its own operating point. Each plate bleeds to vss through
* rhigh sized with its capacitor and settles in about 1.3 ns. An open bit then
* weighs a little more, most of all the unit, so the unit capacitor is 10 %
* larger than half of bit 1 to hold the overlap at the 0011 to 0100 carry.
XRbn1p0 n1p_0 vss vss rhigh w=0.5u l=34u b=0   ; 100 k, unit
XRbn1p1 n1p_1 vss vss rhigh w=0.5u l=17u b=0   ; 50 k, 2 units
XRbn1p2 n1p_2 vss vss rhigh w=0.5u l=8.5u b=0   ; 25 k, 4 units
XRbn1p3 n1p_3 vss vss rhigh w=0.5u l=4.25u b=0   ; 12.5 k, 8 units
XRbn1n0 n1n_0 vss vss rhigh w=0.5u l=34u b=0
XRbn1n1 n1n_1 vss vss rhigh w=0.5u l=17u b=0
XRbn1n2 n1n_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbn1n3 n1n_3 vss vss rhigh w=0.5u l=4.25u b=0
XRbtap2_p0 tap2_p_0 vss vss rhigh w=0.5u l=34u b=0
XRbtap2_p1 tap2_p_1 vss vss rhigh w=0.5u l=17u b=0
XRbtap2_p2 tap2_p_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbtap2_p3 tap2_p_3 vss vss rhigh w=0.5u l=4.25u b=0
XRbtap2_n0 tap2_n_0 vss vss rhigh w=0.5u l=34u b=0
XRbtap2_n1 tap2_n_1 vss vss rhigh w=0.5u l=17u b=0
XRbtap2_n2 tap2_n_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbtap2_n3 tap2_n_3 vss vss rhigh w=0.5u l=4.25u b=0
XRbn3p0 n3p_0 vss vss rhigh w=0.5u l=34u b=0
XRbn3p1 n3p_1 vss vss rhigh w=0.5u l=17u b=0
XRbn3p2 n3p_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbn3p3 n3p_3 vss vss rhigh w=0.5u l=4.25u b=0
XRbn3n0 n3n_0 vss vss rhigh w=0.5u l=34u b=0
XRbn3n1 n3n_1 vss vss rhigh w=0.5u l=17u b=0
XRbn3n2 n3n_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbn3n3 n3n_3 vss vss rhigh w=0.5u l=4.25u b=0
XRbout_p0 out_p_0 vss vss rhigh w=0.5u l=34u b=0
XRbout_p1 out_p_1 vss vss rhigh w=0.5u l=17u b=0
XRbout_p2 out_p_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbout_p3 out_p_3 vss vss rhigh w=0.5u l=4.25u b=0
XRbout_n0 out_n_0 vss vss rhigh w=0.5u l=34u b=0
XRbout_n1 out_n_1 vss vss rhigh w=0.5u l=17u b=0
XRbout_n2 out_n_2 vss vss rhigh w=0.5u l=8.5u b=0
XRbout_n3 out_n_3 vss vss rhigh w=0.5u l=4.25u b=0

* swing replica, a quarter of one stage
XQrep rep vdd33 tailrep vss npn13G2 Nx=1                       ; on side of a stage, base at the high level
XMtailrep tailrep itail vss vss sg13_hv_nmos w=7u l=0.7u ng=2     ; 1 x itail
XRrep0 vdd33 repr1 vss rppd w=2u l=5.95u b=0                  ; four stage resistors in series
XRrep1 repr1 repr2 vss rppd w=2u l=5.95u b=0
XRrep2 repr2 repr3 vss rppd w=2u l=5.95u b=0
XRrep3 repr3 rep vss rppd w=2u l=5.95u b=0
XMloadrep rep vgate vdd33 vdd33 sg13_hv_pmos w=6u l=0.45u ng=1   ; a quarter of a stage load

* swing reference, vdd33 - 0.3 V
XRref vdd33 ref vss rppd w=1u l=11.4u b=0                       ; 3 k at one unit
XMref ref vbn vss vss sg13_hv_nmos w=10u l=1u ng=2

* load amplifier
* The load gates (about 0.45 pF) are the only compensation. Four units in the pair slew
* vgate at about 0.7 V/ns and put the loop's unity gain near 200 MHz with 62 to 72
* degrees of margin, so vgate follows itail within about 2 ns after power-up.
XMshiftrep vdd33 rep rep_low vss sg13_hv_nmos w=20u l=0.5u ng=4     ; followers move the pair down, so vgate can reach 1.3 V
XMsinkrep rep_low vbn vss vss sg13_hv_nmos w=20u l=1u ng=4          ; 2 units, moves the follower pole out
XMshiftref vdd33 ref ref_low vss sg13_hv_nmos w=20u l=0.5u ng=4
XMsinkref ref_low vbn vss vss sg13_hv_nmos w=20u l=1u ng=4
XMin1 mirror rep_low amptail vss sg13_hv_nmos w=80u l=1u ng=16       ; l=1u for 29 dB of loop gain, held swing over the window
XMin2 vgate ref_low amptail vss sg13_hv_nmos w=80u l=1u ng=16
XMmirror1 mirror mirror vdd33 vdd33 sg13_hv_pmos w=40u l=0.5u ng=8    ; short, keeps the mirror pole high
XMmirror2 vgate mirror vdd33 vdd33 sg13_hv_pmos w=40u l=0.5u ng=8
XMamptail amptail vbn vss vss sg13_hv_nmos w=40u l=1u ng=8          ; 4 units

.ends dline
