* behavioural view: tail current rises linearly over the vctrl window
.subckt vtoi vctrl itail en vbn vdd33 vdd vss
Bi vdd33 itail I = (v(en) > 0.6) * (100u + 14u * (v(vctrl) - 0.35) / 0.45)
.ends
