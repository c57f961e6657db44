* dewmix_quad: Gilbert switching quad with rsil loads and DC-coupled, attenuated LO inputs.
*
* EP/EN take the transconductor's differential current (1 mA DC each). The LO pins are
* DC-coupled to the bases through a resistive attenuator to VBQ, so the bench can hold a pair
* switched with a floating DC source through its 50 ohm (design review R4).
* Output OP = Q5 + Q7, ON = Q6 + Q8: i_d(out) = sign(LO) * i_d(in).
.subckt dewmix_quad VCC GND EP EN LOP LON VBQ OP ON

* Switches: Nx=1 at 0.5 mA mean (1 mA peak) sits at fT ~ 300-375 GHz, 10x the LO;
* a larger device would only add Cbe/Ccb on the LO line and on EP/EN.
XQ5 OP BP EP GND npn13G2 Nx=1
XQ6 ON BN EP GND npn13G2 Nx=1
XQ7 OP BN EN GND npn13G2 Nx=1
XQ8 ON BP EN GND npn13G2 Nx=1

* Loads: 340 ohm rsil a side, I x R_L = 0.34 V at 1 mA.
* w = 2 um keeps 0.5 mA/um; l = 96.9 um gives 340 ohm with heads (simulated, tt).
XRLP VCC OP GND rsil w=2u l=96.9u b=0 m=1
XRLN VCC ON GND rsil w=2u l=96.9u b=0 m=1

* LO attenuators, 8 dB: 150 ohm shunt at the pin, 45 ohm series, 30 ohm base to VBQ. The pin sees
* 150 || 75 = 50 ohm, each base pair a 22 ohm source, and 0 dBm gives 0.126 V pk at the bases.
* We attenuate on purpose. The emitter pair follows the rectified LO, and at the full 0.32 V pk
* its edges ask more of the node's capacitance than the pair's 1 mA can supply, so the pair
* starves at every LO crossing and the conversion phase follows its DC current. At 0.126 V pk
* the channel turns -2.0 deg for -30 % of the quad's summed pair current and +1.1 deg for
* +30 % (block_quad_phase, tt, schematic cells, LO 30 GHz at 0 dBm); the step grows with the
* LO's frequency and level. The quad's VCB at the LO peak gains the difference. The s11 and nf
* benches hold a pair with 0.75 V pin to pin, 0.3 V base to base. w = 10 um for the 2.5 mA
* (shunt) and 5 mA (series) of hold current; rppd w = 10 um is 26 ohm/um of length plus 7 ohm
* of heads (simulated, tt).
XRCP LOP VBQ GND rppd w=10u l=5.50u b=0 m=1
XRCN LON VBQ GND rppd w=10u l=5.50u b=0 m=1
XRAP LOP BP GND rppd w=10u l=1.46u b=0 m=1
XRAN LON BN GND rppd w=10u l=1.46u b=0 m=1
XRBP BP VBQ GND rppd w=10u l=0.885u b=0 m=1
XRBN BN VBQ GND rppd w=10u l=0.885u b=0 m=1

* VBQ decoupling: 2 pF MIM (37 x 37 um) puts VBQ's 30 GHz impedance at 2.7 ohm,
* so the two LO attenuators of a pair see a solid return.
XCVBQ VBQ GND cap_cmim w=36.5u l=36.5u
.ends dewmix_quad
