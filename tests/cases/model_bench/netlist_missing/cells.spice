* The cells of bench model_qrf, one of them in a file that is not there
.include "/nonexistent/dewmix_hybrid.spice"
.subckt dewmix_core_qrf VCC GND RFI RFQ LOP LON VBQ IGMI IGMQ OIP OIN OQP OQN
R1 RFI RFQ 1k
.ends
