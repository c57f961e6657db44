.subckt dewmix_quad VCC GND EP LOP LON VBQ OP ON
XQ5 OP BP EP GND npn13G2 Nx=1
XQ6 ON BN EP GND npn13G2 Nx=1
VBP BP GND 0.8
VBN BN GND 0.9
.ends dewmix_quad
