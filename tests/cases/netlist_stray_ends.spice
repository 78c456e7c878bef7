* an .ends with no .subckt open
.subckt amp in out vcc
XQ1 vcc in out 0 npn13G2
.ends amp
.ends amp
