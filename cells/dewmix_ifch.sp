* dewmix_ifch: one IF channel: the IF amplifier, its output buffer and the wires between them.
* The amplifier's feedback ports FBP/FBN come out, so that the top level closes the shunt
* loop (dewmix) and the loop bench can break it between the amplifier output AP/AN and FB.
*
* Ports: VCC GND INP INN FBP FBN AP AN OUTP OUTN IIF IBUF
.include cells/dewmix_ifamp.sp
.include cells/dewmix_buf.sp
.subckt dewmix_ifch VCC GND INP INN FBP FBN AP AN OUTP OUTN IIF IBUF
XIF VCC GND INP INN AP AN FBP FBN IIF dewmix_ifamp
XBUF VCC GND AP AN OUTP OUTN IBUF dewmix_buf
* Estimated wire loads: quad output to the amplifier ~100 um, amplifier to buffer ~100 um
XCWIP INP GND cparasitic c=10f
XCWIN INN GND cparasitic c=10f
XCWAP AP GND cparasitic c=10f
XCWAN AN GND cparasitic c=10f
.ends dewmix_ifch
