* V-to-I converter for the delay-line tails
.subckt vtoi vctrl itail en vbn vdd33 vdd vss

* level shift up by one PMOS Vgs
XMpbias pbias pbias vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=2
XMpbiasref pbias vbn vss vss sg13_hv_nmos w=10u l=1u ng=2        ; one unit
XMshiftsrc shifted pbias vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=2
XMshift vss vctrl shifted shifted sg13_hv_pmos w=20u l=1u ng=4   ; follower in its own well, its Vgs cancels most of the NMOS Vgs below

* degenerated transconductor
XMgm sum shifted source vss sg13_hv_nmos w=20u l=1u ng=4
XRs source foot vss rppd w=0.5u l=20.2u b=0                        ; 10.5 k sets the tuning slope
XMgmsw foot en vss vss sg13_hv_nmos w=40u l=0.45u ng=8            ; en gates it, hv because foot rises to about 1.4 V when off

* floor current
XMfloor floor vbn vss vss sg13_hv_nmos w=10u l=1u ng=2            ; one unit
XMfloorsw sum en floor vss sg13_hv_nmos w=20u l=0.45u ng=4        ; en gates it

* mirror into itail
XMdiode sum sum vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=4
XMout itail sum vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=4

.ends vtoi
