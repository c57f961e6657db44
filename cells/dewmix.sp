* dewmix: the IP. The drawn core, an IF channel per output (amplifier with its feedback
* ports wired to its outputs, and buffer), and the bias block.
*
* Ports: VCC GND RF LOIP LOIN LOQP LOQN IREF IFIP IFIN IFQP IFQN
.include cells/dewmix_core.sp
.include cells/dewmix_ifch.sp
.include cells/dewmix_bias.sp
.subckt dewmix VCC GND RF LOIP LOIN LOQP LOQN IREF IFIP IFIN IFQP IFQN
XBIAS VCC GND IREF VBQ IGMI IGMQ IIFI IIFQ IBUFI IBUFQ dewmix_bias
XCORE VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN dewmix_core
* I channel: FBP/FBN on the amplifier outputs AIP/AIN close the shunt-shunt loop
XCHI VCC GND OIP OIN AIP AIN AIP AIN IFIP IFIN IIFI IBUFI dewmix_ifch
* Q channel, identical
XCHQ VCC GND OQP OQN AQP AQN AQP AQN IFQP IFQN IIFQ IBUFQ dewmix_ifch
* Estimated wire loads of the bias lines, ~300 um of Metal2 each across the die
XCWVBQ VBQ GND cparasitic c=20f
XCWGI IGMI GND cparasitic c=15f
XCWGQ IGMQ GND cparasitic c=15f
XCWFI IIFI GND cparasitic c=15f
XCWFQ IIFQ GND cparasitic c=15f
XCWBI IBUFI GND cparasitic c=15f
XCWBQ IBUFQ GND cparasitic c=15f
.ends dewmix
