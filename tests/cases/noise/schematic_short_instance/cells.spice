* The cells of bench nf
.subckt dewmix_gm VCC GND RF OP ON IB
XCDC RF N1 cap_cmim l=22.4u w=22.4u
XR N1 X GND rppd l=2.13u w=10u b=0
XQ1 X X E1 GND npn13G2 Nx=1
XQ2 Y X E2 GND npn13G2 Nx=1
XRE1 E1 GND GND rppd l=2.42u w=10u b=0
XRE2 E2 GND GND rppd l=2.42u w=10u b=0
XQ3 OP IB X GND npn13G2 Nx=1
XQ4 ON IB Y GND npn13G2 Nx=1
XRR ER GND GND rppd l=19.24u w=2u b=0
XCIB IB GND cap_cmim l=36.5u w=36.5u
.ends dewmix_gm
.subckt dewmix_quad VCC GND EP EN LOP LON VBQ OP ON
XQ5 OP BP EP GND npn13G2 Nx=1
XQ6 ON BN EP GND npn13G2 Nx=1
XQ7 OP BN EN GND npn13G2 Nx=1
XQ8 ON BP EN GND npn13G2 Nx=1
XRLP VCC OP GND rsil w=2u l=96.9u b=0 m=1
XRLN VCC ON GND rsil w=2u l=96.9u b=0 m=1
XRCP LOP VBQ GND rppd w=10u l=5.50u b=0 m=1
XRCN LON VBQ GND rppd w=10u l=5.50u b=0 m=1
XRAP LOP BP GND rppd w=10u l=1.46u b=0 m=1
XRAN LON BN GND rppd w=10u l=1.46u b=0 m=1
XRBP BP VBQ GND rppd w=10u l=0.885u b=0 m=1
XRBN BN VBQ GND rppd w=10u l=0.885u b=0 m=1
XCVBQ VBQ GND cap_cmim w=36.5u l=36.5u
.ends dewmix_quad
.subckt dewmix_core VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN
XGMI VCC GND RF EPI ENI IGMI dewmix_gm
XGMQ VCC GND RF EPQ ENQ IGMQ dewmix_gm
XQDI VCC GND EPI ENI LOIP LOIN OIP OIN dewmix_quad
XQDQ VCC GND EPQ ENQ LOQP LOQN VBQ OQP OQN dewmix_quad
.ends dewmix_core
