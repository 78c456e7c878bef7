* behavioural view: input capacitance and a fixed tail node
.subckt serializer_load in_p in_n vbn vdd33 vss
Cp in_p vss 60f
Cn in_n vss 60f
Rt1 vdd33 tail 20k
Rt2 tail vss 8k
.ends
