* a cell that no file defines: its devices would be missed
.subckt amp in out vcc
XQ1 vcc in out 0 npn13G2
Xbuf out buffered vcc cml_buffer
.ends amp
X1 i o vdd33 amp
