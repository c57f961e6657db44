* dewmix_bias: bias block of dewmix (IHP SG13G2, npn13G2, 3.3 V)
*
* 1. Beta-helper HBT mirror: the 100 uA reference flowing into IREF sets one cascoded
*    NPN sink that feeds a degenerated HV PMOS mirror; six PMOS copies SOURCE 100 uA each
*    into IGMI IGMQ IIFI IIFQ IBUFI IBUFQ (compliance 0.7 V to VCC - 0.8 V), a seventh
*    feeds the VBQ output stage.
* 2. VBQ generator: a Brokaw pair (Nx=1 / Nx=8) is the error amplifier and the reference
*    at once; it regulates its base node F to VBE + E, with E = 2 (R2||Rd)/R1 * dVBE
*    (PTAT) + VCC (R2||Rd)/Rd. F = 0.490 VS through the feedback divider, so
*      VBQ = 2.04 (VBE + PTAT part) + 0.246 VCC
*    = 2.64 V at 3.3 V and 27 C, +0.246 V/V, about -1.03 mV/K.
*    Output stage: HV PMOS pull-up, Miller compensated, with a replica-controlled HV NMOS
*    pull-down (class AB): idle 0.3 mA, sources over 1 mA and sinks up to about 1.1 mA.
*    The divider's top is the sense port VS, which the parent wires to VBQ, so that the loop
*    can be broken in place. Stable with both quads on VBQ (4 pF, four LO attenuators).
*
* Resistors are rppd w=1u: R = 70 + 257 * l[um] ohm at 27 C (heads included).
* Every HBT keeps VCE <= 1.5 V at 3.465 V, -40 and 85 C; every MOS stays within VCC.
* Matched devices are separate instances.

.subckt dewmix_bias VCC GND IREF VBQ VS IGMI IGMQ IIFI IIFQ IBUFI IBUFQ

* ---------------------------------------------------------------- reference mirror
* helper: supplies the mirror's base currents plus a 20 uA bleed (fast, beta-free);
* its collector resistor drops 1.39 x VBN so that VCE(Qh) stays 1.3 V at 3.465 V, 85 C
XQh   hc IREF BN GND npn13G2 Nx=1
XRhc  VCC hc GND rppd w=1u l=270u b=0 m=1       ; 69.4k
XRbl  BN GND GND rppd w=1u l=194u b=0 m=1       ; 49.9k, helper bleed 20 uA
* reference device; Rcr drops about one VBE so that VCE(Qref) = VBE(Qh) = VCE(Qo)
* (equal Early error on both sides, and 2 VBE across Qref would exceed 1.5 V cold)
XRcr  IREF rc GND rppd w=1u l=30.5u b=0 m=1     ; 7.9k
XQref rc BN er GND npn13G2 Nx=1
XRer  er GND GND rppd w=1u l=7.5u b=0 m=1       ; 2.0k, 0.2 V degeneration for matching
* output sink, cascoded from the IREF node: keeps VCE(Qo) = VBE and takes the PMOS
* diode's 1.6-2.3 V off it
XQo   co BN eo GND npn13G2 Nx=1
XReo  eo GND GND rppd w=1u l=7.5u b=0 m=1       ; 2.0k, as Rer
XQoc  PD IREF co GND npn13G2 Nx=1

* ---------------------------------------------------------------- PMOS mirror, 1:1
* W/L = 40u/2u (4 fingers): VSG about 1.4 V at 100 uA; 2.64k source degeneration (0.26 V)
* multiplies the output resistance by (1 + gm Rs) and swamps VT mismatch: output within
* 1 % from 0.7 V to VCC - 0.8 V (VSD >= 0.8 V). Gates draw nothing, so outputs don't interact.
XRsd VCC sd GND rppd w=1u l=10u b=0 m=1
XMpd PD PD sd VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRs1 VCC s1 GND rppd w=1u l=10u b=0 m=1
XMp1 IGMI PD s1 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRs2 VCC s2 GND rppd w=1u l=10u b=0 m=1
XMp2 IGMQ PD s2 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRs3 VCC s3 GND rppd w=1u l=10u b=0 m=1
XMp3 IIFI PD s3 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRs4 VCC s4 GND rppd w=1u l=10u b=0 m=1
XMp4 IIFQ PD s4 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRs5 VCC s5 GND rppd w=1u l=10u b=0 m=1
XMp5 IBUFI PD s5 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRs6 VCC s6 GND rppd w=1u l=10u b=0 m=1
XMp6 IBUFQ PD s6 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* seventh copy: the constant 100 uA Ic of the class-AB pull-down
XRs7 VCC s7 GND rppd w=1u l=10u b=0 m=1
XMp7 D PD s7 VCC sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ---------------------------------------------------------------- VBQ: Brokaw error amplifier
* equal collector currents force I R1 = dVBE = VT ln 8: I = 20 uA a side (PTAT)
XQa  ca F E GND npn13G2 Nx=1
XQb  cb F eb GND npn13G2 Nx=8
XR1  eb E GND rppd w=1u l=10.32u b=0 m=1        ; 2.72k: I = 54 mV / 2.72k = 20 uA
* E = (R2||Rd) (2I + VCC/Rd): R2||Rd = 3.6k sets the PTAT weight (temperature slope),
* (R2||Rd)/Rd = 0.121 times 1/0.483 gives the 0.25 V/V supply slope
XR2  E GND GND rppd w=1u l=15.79u b=0 m=1       ; 4.13k
XRd  VCC E GND rppd w=1u l=115.96u b=0 m=1      ; 29.9k
* cascodes biased from VBQ (T = 0.75 VBQ): pair VCE about 0.6 V and no saturation even
* with VBQ at VCC (a fixed collector drop let the pair saturate and VBQ latch at VCC)
XQca XA T ca GND npn13G2 Nx=1
XQcb X T cb GND npn13G2 Nx=1
XMla XA XA VCC VCC sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMlb X XA VCC VCC sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* feedback divider from the sense port, 30k (89 uA bleed, the pull-up's minimum load): F = 0.490 VS
* (0.490 rather than 0.483: VBQ sits 1.5 % (40 mV) under the plan's line, the quad's VCB at the
* LO peak at 3.135 V, -40 C, ss/wcs having read -0.306 V against -0.3 V on the line itself)
XRa1 VS T GND rppd w=1u l=28.92u b=0 m=1       ; 7.5k
XRa2 T F GND rppd w=1u l=31.14u b=0 m=1         ; 8.07k
XRb  F GND GND rppd w=1u l=58.03u b=0 m=1       ; 14.98k
* start-up: while F < V(IREF) - VBE (about 1.0-1.1 V) the pair is starved and X floats;
* Qst then pulls X down and lifts F. In operation F = 1.29-1.39 V and Qst is off by 0.3 V.
XQst X IREF est GND npn13G2 Nx=1
XRst est F GND rppd w=1u l=38.7u b=0 m=1        ; 10k

* ---------------------------------------------------------------- output stage
* pull-up: 14 x Mlb, so the pair is balanced at 0.3 mA; VSD down to 0.42 V at 3.135 V cold
XMup VBQ X VCC VCC sg13_hv_pmos w=112u l=1u ng=8 as=21.28p ad=21.28p ps=137.4u pd=115.04u
* replica 1/14 of Mup, mirrored x4 and subtracted from Ic = 100 uA:
* I_dn = 11 (Ic - 0.29 I_up), i.e. the pull-down backs off as the pull-up works harder
XMrep r1 X VCC VCC sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQr1 r1 r1 GND GND npn13G2 Nx=1
XQr2 D r1 GND GND npn13G2 Nx=4
* HV NMOS pull-down 1:11 (VDS = VBQ is too much for an HBT without a cascode)
XMnd D D GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdn VBQ D GND GND sg13_hv_nmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u
* Miller compensation: 1.0 pF with 330 ohm in series; loop unity gain 6.7-9.6 MHz, phase
* margin 71-80 deg with both quads on VBQ; a larger Cc keeps VBQ stiff above the loop bandwidth
XCc  X cz cap_cmim w=26u l=26u
XRz  cz VBQ GND rppd w=1u l=1u b=0 m=1          ; 330 ohm

.ends dewmix_bias
