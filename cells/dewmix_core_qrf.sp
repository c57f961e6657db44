* dewmix_core_qrf: the drawn core of the quadrature-RF mode (layout/dewmix_core_qrf.py). The two
* transconductors take RF on their own pins, the coupler's through port on RFI and its coupled port
* on RFQ, and one differential LO drives both quads in phase. The feeds from the coupler's ports and
* the LO split's branches are drawn, so their capacitance comes from the extracted layout.
.include cells/dewmix_gm.sp
.include cells/dewmix_quad.sp
.subckt dewmix_core_qrf VCC GND RFI RFQ LOP LON VBQ IGMI IGMQ OIP OIN OQP OQN
XGMI VCC GND RFI EPI ENI IGMI dewmix_gm
XGMQ VCC GND RFQ EPQ ENQ IGMQ dewmix_gm
XQDI VCC GND EPI ENI LOP LON VBQ OIP OIN dewmix_quad
XQDQ VCC GND EPQ ENQ LOP LON VBQ OQP OQN dewmix_quad
.ends dewmix_core_qrf
