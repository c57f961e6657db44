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
* costs VT ln 5 = 42 mV, made up by degeneration: 100 uA x 6.62 k = 2 mA x 310 + 42 mV.
* 0.62 V of degeneration sets the ratio by resistors (+-1.5 % rppd matching) rather than VBE,
* and takes the sink's VCE (V(OUT) - 0.62 V) under 1.5 V with the output at its highest
* (1.75 V, fast at 3.465 V, 85 C) plus 0.25 V pk of swing; at the lowest output (1.15 V, slow
* at 3.135 V, -40 C) its VCE stays 0.28 V at the swing's trough (0.55 V of degeneration
* left 5 mV of margin on the 1.5 V at 3.465 V, 85 C, fast).
XQSP OUTP IB EP GND npn13G2 Nx=4
XQSN OUTN IB EN GND npn13G2 Nx=4
XRESP EP GND GND rppd w=4u l=4.51u b=0 m=1
XRESN EN GND GND rppd w=4u l=4.51u b=0 m=1
* Reference: diode-connected, no beta helper, so that IB sits at VBE + 0.66 V (1.3-1.55 V),
* well inside the bias block's compliance; the sinks' base current (2 x 2 mA / beta, about
* 8 uA) comes out of the 100 uA and lowers the ratio by some 8 %, which the sinks' 2 mA
* carries with margin (0.25 V pk into 500 ohm needs 0.5 mA pk).
XQR  IB IB ER GND npn13G2 Nx=1
XRER ER GND GND rppd w=1u l=25.49u b=0 m=1
* keeps the sinks' bias quiet against the 30 GHz residue coupled through Ccb
XCBS IB GND cap_cmim w=10u l=10u

* Estimated wire loads: ~100 um of output line to the pads each side
XCWOP OUTP GND cparasitic c=12f
XCWON OUTN GND cparasitic c=12f
.ends dewmix_buf
