.subckt dewmix_bias VCC GND IREF VBQ
XQH HC GND GND GND npn13G2 Nx=1
VHC HC GND {vhc}
VVBQ VBQ GND 2.6
.ends dewmix_bias
