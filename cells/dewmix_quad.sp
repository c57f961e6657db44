* dewmix_quad: Gilbert switching quad with rsil loads and DC-coupled LO terminations.
*
* EP/EN take the transconductor's differential current (1 mA DC each). The LO pins
* are DC-coupled to the bases and terminated by 50 ohm rppd to VBQ, so the bench can
* hold a pair switched with a floating DC source through its 50 ohm (design review R4).
* Output OP = Q5 + Q7, ON = Q6 + Q8: i_d(out) = sign(LO) * i_d(in).
*
* Ports: VCC GND EP EN LOP LON VBQ OP ON
.subckt dewmix_quad VCC GND EP EN LOP LON VBQ OP ON

* Switches: Nx=1 at 0.5 mA mean (1 mA peak) sits at fT ~ 300-375 GHz, 10x the LO;
* a larger device would only add Cbe/Ccb on the LO line and on EP/EN.
XQ5 OP LOP EP GND npn13G2 Nx=1
XQ6 ON LON EP GND npn13G2 Nx=1
XQ7 OP LON EN GND npn13G2 Nx=1
XQ8 ON LOP EN GND npn13G2 Nx=1

* Loads: 340 ohm rsil a side, I x R_L = 0.34 V at 1 mA (the plan's budget).
* w = 2 um keeps 0.5 mA/um; l = 96.9 um gives 340 ohm with heads (simulated, tt).
XRLP VCC OP GND rsil w=2u l=96.9u b=0 m=1
XRLN VCC ON GND rsil w=2u l=96.9u b=0 m=1

* LO terminations: 50 ohm rppd to VBQ (w = 10 um for 3 mA of hold current in the
* s11/nf benches; l = 1.66 um gives 50 ohm including the contact heads, simulated, tt).
XRTP LOP VBQ GND rppd w=10u l=1.66u b=0 m=1
XRTN LON VBQ GND rppd w=10u l=1.66u b=0 m=1

* VBQ decoupling: 2 pF MIM (37 x 37 um) puts VBQ's 30 GHz impedance at 2.7 ohm,
* so the two LO terminations of a pair see a solid return.
XCVBQ VBQ GND cap_cmim w=36.5u l=36.5u

* Estimated wire loads (until the core is drawn and extracted):
* LO feed from the pad side to the bases, ~60 um of TopMetal2 over substrate each
XCWLP LOP GND cparasitic c=8f
XCWLN LON GND cparasitic c=8f
* (the emitter pair nodes' wiring is counted once, in dewmix_gm on its OP/ON)
* output nets from the cross-coupled collectors to the IF amplifier, ~50 um each
XCWOP OP GND cparasitic c=6f
XCWON ON GND cparasitic c=6f
.ends dewmix_quad
