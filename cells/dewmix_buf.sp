* dewmix_buf: differential emitter-follower output buffer.
*
* Drives the 1 kOhm || 200 fF differential load (500 ohm || 400 fF a side to the
* virtual ground). Gain = R/(R + 1/gm) with R = 500 ohm and 1/gm = 13 ohm at 2 mA: 0.97,
* flat to far beyond 1.5 GHz (output pole 1/(2 pi 13 ohm 400 fF) ~ 30 GHz).
* 2 mA a side keeps 0.5 V pk differential (0.25 V pk a side, 0.5 mA pk into 500 ohm)
* well inside class A (the plan, Linearity).
*
* Ports: VCC GND INP INN OUTP OUTN IB   (IB: 100 uA sourced in by dewmix_bias)
.subckt dewmix_buf VCC GND INP INN OUTP OUTN IB

* Followers: Nx=2 at 2 mA (0.25 mA per 0.12 x 0.96 um emitter stripe pair), near peak fT.
* Each collector hangs from VCC through a diode-connected HBT (Nx=2), a level shift of one VBE
* whose drop barely moves with the signal current (13 ohm): VCE = VCC - VBE - V(OUT) stays
* 0.9 V at 3.465 V, -40 C (output 1.63 V at the highest input), 1.15 V at the 0.25 V pk a side
* of a 0.5 V pk differential swing. A collector resistor would move its drop with the signal
* current, against the output, and add to the swing in VCE.
* VCB = VCC - VBE - V(IN) stays above -0.15 V at 3.135 V with the input at its peak.
XQFP CFP INP OUTP GND npn13G2 Nx=2
XQFN CFN INN OUTN GND npn13G2 Nx=2
XQDP VCC VCC CFP GND npn13G2 Nx=2
XQDN VCC VCC CFN GND npn13G2 Nx=2

* Sinks: 2 mA each, mirrored 20:1 from the 100 uA at IB.
* Nx=4 sink (0.5 mA per Nx unit) against an Nx=1 reference at 0.1 mA: the density ratio 5
* costs VT ln 5 = 42 mV, made up by degeneration: 100 uA x 4.92 k = 2 mA x 225 + 42 mV.
* 0.45 V of degeneration sets the ratio by resistors (+-1.5 % rppd matching) rather than VBE,
* and takes the sink's VCE (V(OUT) - 0.45 V) under 1.5 V with the output at its highest
* (1.63 V at 3.465 V) plus 0.25 V pk of swing.
XQSP OUTP BS EP GND npn13G2 Nx=4
XQSN OUTN BS EN GND npn13G2 Nx=4
XRESP EP GND GND rppd w=4u l=3.19u b=0 m=1
XRESN EN GND GND rppd w=4u l=3.19u b=0 m=1
* Reference: diode-connected through a follower (beta helper) so that the sinks' base
* current (2 x 2 mA / beta) does not come out of the 100 uA.
* 5 k in its collector takes 0.5 V off its VCE: the helper holds IB two VBE above ER, 1.7 V cold
XQR  CR BS ER GND npn13G2 Nx=1
XRRC IB CR GND rppd w=1u l=19.2u b=0 m=1
XRER ER GND GND rppd w=1u l=18.65u b=0 m=1
* its collector resistor keeps its VCE under 1.5 V at 3.465 V (VCC - 60 uA x 14 k - 1.5 V, with IB two VBE and 0.49 V above ground)
XQH  CH IB BS GND npn13G2 Nx=1
XRCH VCC CH GND rppd w=0.5u l=26.65u b=0 m=1
* the helper's emitter needs a small standing current to stay fast: 50 uA into 16 k
XRH  BS GND GND rppd w=0.5u l=30.5u b=0 m=1
* keeps the sinks' bias quiet against the 30 GHz residue coupled through Ccb
XCBS BS GND cap_cmim w=10u l=10u

* Estimated wire loads: ~100 um of output line to the pads each side
XCWOP OUTP GND cparasitic c=12f
XCWON OUTN GND cparasitic c=12f
.ends dewmix_buf
