.subckt dewmix_gm VCC GND RF OP
XQ1 OP X E1 GND npn13G2 Nx=1
VX X GND {vx}
VE1 E1 GND {ve1}
.ends dewmix_gm
