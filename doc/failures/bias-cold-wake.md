# bias: slow wake from a cold power-up

When every node started at 0 V and the supplies ramped up in 0.7 ns, vbn sat near 0.24 V for about 7 ns and settled within 1 % only after 26 ns at tt and 87 ns at the slow corner. The beta multiplier drove the vbn net itself, so about 8 pF of tail gates and decoupling hung on its diode, and the core's positive feedback stretched that node's time constant to several ns. The start-up kick was also weak, and it waited for a slow level shifter before it could act. We moved the core onto small nodes with short thick-oxide devices and drive vbn from a source follower, whose gate comes from a replica column at the same current density and whose sink is an eight-unit diode, and we removed the 2.5 pF of decoupling. Start circuits on vdd now lift vref and pull pg down until the core is up, and they charge vbn and the follower gate until vbn passes about 0.7 V. vbn now settles within 1 % in 2.3 ns after a cold power-up and 2.9 ns after a standby release at tt, and under 3 ns at the slow and fast corners, but the cell now draws 1.3 mA from vdd33 instead of 0.4 mA.
