* The cells of bench model_qrf
.include "hybrid.spice"
.subckt dewmix_core_qrf VCC GND RFI RFQ LOP LON VBQ IGMI IGMQ OIP OIN OQP OQN
R1 RFI RFQ 1k
.ends
.SUBCKT Dewmix_Ifamp VCC GND INP INN OUTP OUTN FBP FBN IT
R1 INP INN 1k
.ENDS
