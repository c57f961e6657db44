* a coupler given as a project netlist
.subckt dewmix_hybrid RF TI TQ GND
R1 RF TI 50
R2 RF TQ 50
.ends
