* dewmix_ifamp: shunt-shunt feedback IF transimpedance amplifier on a differential
* Darlington pair, cascoded.
*
* Signal path, P side (N mirrors it):
*   INP -||- XP (28 pF MIM) ; Rf || Cf from FBP to XP ; Q1P follower XP -> B2P ;
*   Q2P (pair device, emitter on the common tail) -> C2P ; cascode Q3P -> OUTP ; R_C to VCC.
* One inversion per side, so FBP (wired to OUTP at the top level) feeds back to the P
* input and the loop is negative: v_d/i_d = -1.1 kOhm (the plan's conventions).
*
* DC: the tail current (mirrored from IT) sets D = I x R_C = 1.0 V, so OUT sits at VCC - D:
* 2.05 V (3.135 V, wcs) to 2.56 V (3.465 V, bcs) at either temperature end. Through Rf the
* input node would sit at V(OUT), leaving V(OUT) - VBE1 - VBE2 = 0.2 V for the tail at
* 3.135 V, -40 C. R_UP (VCC to XP) lifts the inputs by s = D Rf / (Rf + R_UP) = 0.35 V, a
* level shift in the loop set by an rppd ratio. VCAS follows the output common mode
* (+0.1 V), so the 1.2-1.4 V left across the output stack splits between Q2 (0.42-0.68 V)
* and Q3 (0.66-0.78 V); the largest VCE in the cell is 1.38 V (3.465 V, 85 C).
*
* Ports: VCC GND INP INN OUTP OUTN FBP FBN IT   (IT: 100 uA sourced in by dewmix_bias)
.subckt dewmix_ifamp VCC GND INP INN OUTP OUTN FBP FBN IT

* Coupling: 4 x 7.0 pF a side (68 x 68 um each; MIM.g allows 5625 um^2 per device) =
* 28 pF, so the low corner 1/(2 pi (R_L + Z_in) C) stays under 25 MHz with the quad's
* loads at their lowest (rsil bcs at -40 C, 230 ohm) and the cap at bcs (-10 %).
* Bottom plates (Metal5) face the amplifier input: 7.1 aF/um^2 x ~19,500 um^2 ~ 140 fF.
XCCP1 INP XP cap_cmim w=68u l=68u
XCCP2 INP XP cap_cmim w=68u l=68u
XCCP3 INP XP cap_cmim w=68u l=68u
XCCP4 INP XP cap_cmim w=68u l=68u
XCCN1 INN XN cap_cmim w=68u l=68u
XCCN2 INN XN cap_cmim w=68u l=68u
XCCN3 INN XN cap_cmim w=68u l=68u
XCCN4 INN XN cap_cmim w=68u l=68u
XCBP XP GND cparasitic c=140f
XCBN XN GND cparasitic c=140f

* Feedback: Rf = 1.19 k rppd, so that with the loop gain of 4.5 and R_UP's share the
* closed-loop v_d/i_d is 1.10 k. 2 um wide: the 0.3 mA level-shift current flows in it.
XRFP FBP XP GND rppd w=2u l=8.9u b=0 m=1
XRFN FBN XN GND rppd w=2u l=8.9u b=0 m=1
* Cf = 18 fF: a zero in the feedback network; it takes the phase margin from 37 to 71 deg (and
* the closed-loop peaking from 6.5 to 0.1 dB);
* larger Cf pushes the crossover into Q1-Q2's pole (~25 GHz) and loses margin again.
XCFP FBP XP cap_cmim w=3.4u l=3.4u
XCFN FBN XN cap_cmim w=3.4u l=3.4u
* Level shift: 2.2 k from VCC carries (D - s)/R_UP = 0.3 mA into XP and on through Rf.
XRUP VCC XP GND rppd w=2u l=16.7u b=0 m=1
XRUN VCC XN GND rppd w=2u l=16.7u b=0 m=1

* Darlington first device: Nx=2 at 0.6 mA, a follower into Q2's base. Its output resistance
* (1/gm + re = 43 + 14 ohm) against Q2's 60 fF puts the internal pole near 25 GHz, above the
* loop's crossover (11 GHz). Collectors share C1, held 0.4 V under VCC by R1
* (VCE1 = D - s + VBE1 - 0.4 V <= 1.2 V) and decoupled for the common mode; C1 is a
* virtual ground for the differential signal, so Q1 has no Miller capacitance.
XQ1P C1 XP B2P GND npn13G2 Nx=2
XQ1N C1 XN B2N GND npn13G2 Nx=2
XR1 VCC C1 GND rppd w=4u l=4.9u b=0 m=1
XC1 C1 GND cap_cmim w=36u l=36u
* Q1's standing current: VBE2 across 1.38 k to the tail (0.6 mA, less when hot, so the
* pair takes more then and the output DC moves less with temperature)
XRBEP B2P TAIL GND rppd w=1u l=5.1u b=0 m=1
XRBEN B2N TAIL GND rppd w=1u l=5.1u b=0 m=1

* Pair: Nx=10 at 2.3 mA. re = 28.5/Nx ohm would dominate 1/gm at this current, so the area
* buys gm: 1/gm_eff = 11 + 3 ohm, gm R_C ~ 35 (Z_in = (Rf + R_C)/(1 + A) ~ 53 ohm at 100 MHz).
XQ2P C2P B2P TAIL GND npn13G2 Nx=10
XQ2N C2N B2N TAIL GND npn13G2 Nx=10
* Cascode: same size as Q2, so VBE3 = VBE2; removes Q2's Miller capacitance and takes
* its share of the shunt loop's VBE1 + VBE2 - s across the output device.
XQ3P OUTP VCAS C2P GND npn13G2 Nx=10
XQ3N OUTN VCAS C2N GND npn13G2 Nx=10
* Loads: 504 ohm rppd (+170 ppm/K, +-10 %) carry 2.0 mA (Q3's 2.3 mA less Rf's 0.3 mA): D = 1.0 V
XRCP VCC OUTP GND rppd w=4u l=7.5u b=0 m=1
XRCN VCC OUTN GND rppd w=4u l=7.5u b=0 m=1
* Cascode bias: the output common mode through 2 x 20 k (2.5 % load on R_C), decoupled by 2 pF
XRAP OUTP VCAS GND rppd w=1u l=77u b=0 m=1
XRAN OUTN VCAS GND rppd w=1u l=77u b=0 m=1
XCAS VCAS GND cap_cmim w=36u l=36u
* 59 k from VCC lifts VCAS ~0.1 V above the output common mode: Q2's VCB = VBE1 - VBE2 - s
* + lift rises from -0.4 V to -0.25 V, Q3's falls to -0.1 V (its collector swings)
XRB VCC VCAS GND rppd w=1u l=230u b=0 m=1

* Tail: 5.7 mA at 3.3 V. Four Nx=10 units at 1.43 mA each against an Nx=1 reference at
* 0.13 mA (density ratio 1.1, VT ln 1.1 = 3 mV); 0.15 V of degeneration sets the ratio
* by rppd resistors and leaves VCE(tail) >= 0.49 V at 3.135 V, -40 C.
XQT1 TAIL BB ET1 GND npn13G2 Nx=10
XQT2 TAIL BB ET2 GND npn13G2 Nx=10
XQT3 TAIL BB ET3 GND npn13G2 Nx=10
XQT4 TAIL BB ET4 GND npn13G2 Nx=10
XRT1 ET1 GND GND rppd w=10u l=3.7u b=0 m=1
XRT2 ET2 GND GND rppd w=10u l=3.7u b=0 m=1
XRT3 ET3 GND GND rppd w=10u l=3.7u b=0 m=1
XRT4 ET4 GND GND rppd w=10u l=3.7u b=0 m=1
* Reference: (100 uA from IT + 32 uA from VCC through R_V) x 1.2 k = 0.16 V.
* R_V makes the tail, and so D, rise ~10 % per volt of VCC: the output then moves 0.9 V per
* volt of supply instead of 1, which keeps it inside 2.0-2.6 V with rppd at +-10 % at both
* supply ends and both temperature ends (D alone, 1.0 V +-10 %, plus +-0.165 V fills 0.6 V).
* 76 % of the tail still comes from IT by area ratio and degeneration.
XQR RC BB ER GND npn13G2 Nx=1
XRR ER GND GND rppd w=1u l=4.37u b=0 m=1
XRV VCC ER GND rppd w=0.5u l=190u b=0 m=1
* 5 k in its collector takes 0.5 V off its VCE (VBE_H + VBE_R reaches 1.85 V cold)
XRRC IT RC GND rppd w=1u l=19.2u b=0 m=1
* Beta helper: the tail's 12 uA of base current does not come out of IT. 20 uA standing
* current in R_PD. A diode and 24 k in its collector hold VCE under 1.5 V at 3.465 V, hot,
* and above 0.5 V at 3.135 V, cold, whatever the beta (its current is 25 to 36 uA).
XQH HC IT BB GND npn13G2 Nx=1
XQHD VCC VCC HD GND npn13G2 Nx=1
XRH HD HC GND rppd w=1u l=92u b=0 m=1
XRPD BB GND GND rppd w=1u l=193u b=0 m=1
* IT node: dominant pole of the mirror loop, and a quiet bias for the tail
XCIT IT GND cap_cmim w=26u l=26u

* Estimated wire loads: output nets to the buffer ~80 um, tail bus ~60 um
XCWOP OUTP GND cparasitic c=8f
XCWON OUTN GND cparasitic c=8f
XCWT TAIL GND cparasitic c=10f
.ends dewmix_ifamp
