* dewmix_core: the drawn core: two micromixer transconductors sharing the RF pin and
* two Gilbert quads with their loads and LO terminations, I and Q mirrored about the RF feed.
*
* Ports: VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN
.include cells/dewmix_gm.sp
.include cells/dewmix_quad.sp
.subckt dewmix_core VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN
* RF feed: ~80 um of TopMetal2 from the pad to the split, then ~40 um to each transconductor
* (estimated wire loads, 0.1 fF/um; the feed's inductance is not simulated)
XCWRF RF GND cparasitic c=8f
XGMI VCC GND RF EPI ENI IGMI dewmix_gm
XGMQ VCC GND RF EPQ ENQ IGMQ dewmix_gm
XQDI VCC GND EPI ENI LOIP LOIN VBQ OIP OIN dewmix_quad
XQDQ VCC GND EPQ ENQ LOQP LOQN VBQ OQP OQN dewmix_quad
.ends dewmix_core
