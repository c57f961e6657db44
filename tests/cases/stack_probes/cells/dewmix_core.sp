* The core from its schematic: one transconductor and one quad.
.subckt dewmix_core VCC GND RF LOIP LOIN VBQ OIP OIN
XGMI VCC GND RF EPI dewmix_gm
XQDI VCC GND EPI LOIP LOIN VBQ OIP OIN dewmix_quad
VEPI EPI GND 1.0
VOIP OIP GND 2.5
VOIN OIN GND {voin}
.ends dewmix_core
