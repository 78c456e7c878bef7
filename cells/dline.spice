* Four-stage HBT CML delay line with swing replica and band bank
.subckt dline in_p in_n out_p out_n tap2_p tap2_n itail band0 band1 band2 band3 vbn vdd33 vdd vss

* tail mirror
* The mirror keeps the unit's W/L at l=0.7u, which halves the gate area on itail, so the
* tails follow itail after power-up about twice as fast as at l=1u.
XMdiode itail itail vss vss sg13_hv_nmos w=7u l=0.7u ng=2            ; one unit, itail sets it

* stages
* Stage 2's output is the tap, and the crossing that closes the ring is in the
* top cell, so every stage is wired straight.
Xs1 in_p in_n n1p n1n itail vgate band0 band1 band2 band3 vdd33 vss dline_stage
Xs2 n1p n1n tap2_p tap2_n itail vgate band0 band1 band2 band3 vdd33 vss dline_stage
Xs3 tap2_p tap2_n n3p n3n itail vgate band0 band1 band2 band3 vdd33 vss dline_stage
Xs4 n3p n3n out_p out_n itail vgate band0 band1 band2 band3 vdd33 vss dline_stage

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
