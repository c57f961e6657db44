* dewmix: the IP. The drawn core, an IF channel per output (amplifier with its feedback
* ports wired to its outputs, and buffer), the bias block, and the sum loop on the transconductors'
* bias lines.
*
* Ports: VCC GND RF LOIP LOIN LOQP LOQN IREF IFIP IFIN IFQP IFQN
.include cells/dewmix_core.sp
.include cells/dewmix_ifch.sp
.include cells/dewmix_bias.sp
.include cells/dewmix_sumloop.sp
.subckt dewmix VCC GND RF LOIP LOIN LOQP LOQN IREF IFIP IFIN IFQP IFQN
* the regulator's sense port VS on VBQ closes its loop (the loop bench breaks it there)
XBIAS VCC GND IREF VBQ VBQ BGI BGQ IIFI IIFQ IBUFI IBUFQ dewmix_bias
XCORE VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN dewmix_core
* I channel: FBP/FBN on the amplifier outputs AIP/AIN close the shunt-shunt loop
XCHI VCC GND OIP OIN AIP AIN AIP AIN IFIP IFIN IIFI IBUFI dewmix_ifch
* Q channel, identical
XCHQ VCC GND OQP OQN AQP AQN AQP AQN IFQP IFQN IIFQ IBUFQ dewmix_ifch
* Estimated wire loads of the feeds from the pads to the drawn core's edge, not drawn:
* RF ~80 um of TopMetal2 (its inductance is not simulated), each LO ~40 um
XCWRF RF GND cparasitic c=8f
XCWLIP LOIP GND cparasitic c=4f
XCWLIN LOIN GND cparasitic c=4f
XCWLQP LOQP GND cparasitic c=4f
XCWLQN LOQN GND cparasitic c=4f
* Estimated wire loads of the bias lines, ~300 um of Metal2 each across the die
XCWVBQ VBQ GND cparasitic c=20f
XCWGI IGMI GND cparasitic c=15f
XCWGQ IGMQ GND cparasitic c=15f
XCWFI IIFI GND cparasitic c=15f
XCWFQ IIFQ GND cparasitic c=15f
XCWBI IBUFI GND cparasitic c=15f
XCWBQ IBUFQ GND cparasitic c=15f
* The transconductors' bias lines pass through the sum loop, which holds the I and Q sums equal.
* It stands last so that the other blocks keep their mismatch draws.
XSUM VCC GND OIP OIN OQP OQN BGI BGQ IGMI IGMQ dewmix_sumloop
.ends dewmix
