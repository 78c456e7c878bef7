* behavioural view: 0.45 pF with a preset source that holds while preset_en is high
.subckt cfilt vctrl pump preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso vdd vss
Cf vctrl vss 0.45p
Rsw pump vctrl 200
Bcode code vss V = (v(preset0) > 0.6) + 2 * (v(preset1) > 0.6) + 4 * (v(preset2) > 0.6) + 8 * (v(preset3) > 0.6) + 16 * (v(preset4) > 0.6) + 32 * (v(preset5) > 0.6)
Bpre vss vctrl I = (v(preset_en) > 0.6) * 1m * (0.35 + 0.45 * v(code) / 63 - v(vctrl))
.ends
