* dewmix_core: the drawn core (layout/dewmix_core.py): two micromixer transconductors sharing
* the RF pin and two Gilbert quads with their loads and LO attenuators, I and Q mirrored about the
* RF feed. Its wiring comes from the extracted layout, so the cells carry no wire loads.
*
* Ports: VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN
.include cells/dewmix_gm.sp
.include cells/dewmix_quad.sp
.subckt dewmix_core VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN
XGMI VCC GND RF EPI ENI IGMI dewmix_gm
XGMQ VCC GND RF EPQ ENQ IGMQ dewmix_gm
XQDI VCC GND EPI ENI LOIP LOIN VBQ OIP OIN dewmix_quad
XQDQ VCC GND EPQ ENQ LOQP LOQN VBQ OQP OQN dewmix_quad
.ends dewmix_core
