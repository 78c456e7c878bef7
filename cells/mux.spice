* Injection multiplexer, A (reference) when sel is high, B (ring) otherwise
.subckt mux a_p a_n b_p b_n sel_p sel_n out_p out_n vbn vdd33 vss

* select followers
XQfp vdd33 sel_p fsel_p vss npn13G2 Nx=1
XQfn vdd33 sel_n fsel_n vss npn13G2 Nx=1
XMfp fsel_p vbn vss vss sg13_hv_nmos w=30u l=1u ng=6          ; 3 units
XMfn fsel_n vbn vss vss sg13_hv_nmos w=30u l=1u ng=6

* select pair
XQsa emit_a fsel_p tail vss npn13G2 Nx=2
XQsb emit_b fsel_n tail vss npn13G2 Nx=2
XMtail tail vbn vss vss sg13_hv_nmos w=120u l=1u ng=24        ; 12 units

* data pairs
XQa1 out_n a_p emit_a vss npn13G2 Nx=2
XQa2 out_p a_n emit_a vss npn13G2 Nx=2
XQb1 out_n b_p emit_b vss npn13G2 Nx=2
XQb2 out_p b_n emit_b vss npn13G2 Nx=2

* loads
XRp vdd33 out_p vss rppd w=2u l=1.67u b=0                      ; 250 ohm for 0.3 V at 12 units
XRn vdd33 out_n vss rppd w=2u l=1.67u b=0

.ends mux
