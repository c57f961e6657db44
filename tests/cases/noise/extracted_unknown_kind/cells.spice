* The cells of bench nf
* dewmix_core, extracted by Magic
.subckt dewmix_core VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN
X0 VCC OIP sub rsil l=96.9u w=2u
X1 VCC OIN sub rsil l=96.9u w=2u
X2 VCC OQP sub rsil l=96.9u w=2u
X3 VCC OQN sub rsil l=96.9u w=2u
X4 RF xgmi_n1 cap_cmim l=36.5u w=36.5u
X5 xgmi_x xgmi_n1 GND rppd l=2.42u w=10u b=0
X6 xgmi_e1 GND GND rppd l=2.42u w=10u b=0
X7 xgmi_er GND GND rppd l=2.42u w=10u b=0
X8 IGMI GND cap_cmim l=36.5u w=36.5u
X9 xgmq_x xgmq_n1 GND rppd l=2.42u w=10u b=0
X10 VBQ LOIP GND rppd l=2.42u w=10u b=0
X11 VBQ LOIN GND rppd l=2.42u w=10u b=0
X12 xqdi_bp LOIP GND rppd l=2.42u w=10u b=0
X13 xqdi_bn LOIN GND rppd l=2.42u w=10u b=0
X14 VBQ xqdi_bp GND rppd l=2.42u w=10u b=0
X15 VBQ xqdi_bn GND rppd l=2.42u w=10u b=0
X16 VBQ LOQP GND rppd l=2.42u w=10u b=0
X17 xqdq_bp LOQP GND rppd l=2.42u w=10u b=0
X18 VBQ xqdq_bp GND rppd l=2.42u w=10u b=0
X19 VBQ GND cap_cmim l=36.5u w=36.5u
XGMI_XQ1 xgmi_x xgmi_x xgmi_e1 GND npn13g2 nx=1
XGMI_XQ2 xgmi_y xgmi_x xgmi_e2 GND npn13g2 nx=1
XGMQ_XQ2 xgmq_y xgmq_x xgmq_e2 GND npn13g2 nx=1
XQDI_XQ5 OIP xqdi_bp epi GND npn13g2 nx=1
XQDI_XQ6 OIN xqdi_bn epi GND npn13g2 nx=1
XQDI_XQ7 OIP xqdi_bn eni GND npn13g2 nx=1
XQDI_XQ8 OIN xqdi_bp eni GND npn13g2 nx=1
Cw0 GND OIP 9.69e-15
Rfloat0 net_9_29 0 1e15
X20 OIP VCC GND rfoo l=1u
.ends dewmix_core
