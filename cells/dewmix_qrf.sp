* dewmix_qrf: the IP in the quadrature-RF mode. The coupler splits RF ahead of the drawn qrf core,
* one differential LO drives both quads in phase through an L-section match, and the IF chains,
* bias and sum loop are those of dewmix.
.include cells/dewmix_hybrid.sp
.include cells/dewmix_core_qrf.sp
.include cells/dewmix_ifch.sp
.include cells/dewmix_bias.sp
.include cells/dewmix_sumloop.sp
.subckt dewmix_qrf VCC GND RF LOP LON IREF IFIP IFIN IFQP IFQN

* LO match geometry (um), read by the layout when it is drawn
.param geo_lomatch_dout = 102
.param geo_lomatch_w = 15

* the regulator's sense port VS on VBQ closes its loop
XBIAS VCC GND IREF VBQ VBQ BGI BGQ IIFI IIFQ IBUFI IBUFQ dewmix_bias

XCORE VCC GND TI TQ LOPC LONC VBQ IGMI IGMQ OIP OIN OQP OQN dewmix_core_qrf

* I channel: FBP/FBN on the amplifier outputs AIP/AIN close the shunt-shunt loop
XCHI VCC GND OIP OIN AIP AIN AIP AIN IFIP IFIN IIFI IBUFI dewmix_ifch
* Q channel, identical
XCHQ VCC GND OQP OQN AQP AQN AQP AQN IFQP IFQN IIFQ IBUFQ dewmix_ifch

* The coupler and the LO match follow the blocks of dewmix, which keep their mismatch draws.
* RF split: TI leads to I, TQ (leading TI by 90 deg) to Q
XHYB RF TI TQ GND dewmix_hybrid

* LO match, one L-section a side from the pin's 50 ohm down to the two attenuators' 25 ohm:
* shunt MIM at the pin, series loop into the core. The loop keeps the DC path to the attenuators,
* so the s11 and nf benches can still hold the quads switched through the pins.
* Lossless it would be 133 pH and 106 fF, but the core's LO branches and the bases' capacitance
* lower the load's reactance, and the loop was raised to 175 pH in block_lo_match. The loop is
* 15 um wide because its loss comes straight off the base swing (Q 23, against 14 for an 8 um
* loop of the same inductance).
* block_lo_match (extracted core, tt, slow_cold, fast_hot): return loss at 30 GHz 27.2, 24.2,
* 19.3 dB, 10.9 dB or better over 26-40 GHz; each quad's bases 0.0855, 0.0890, 0.0815 V pk.
XCMP LOP GND cap_cmim w=7.6u l=7.6u
XCMN LON GND cap_cmim w=7.6u l=7.6u
XLMP LOP LOPC GND dewmix_spiral dout={geo_lomatch_dout} w={geo_lomatch_w}
XLMN LON LONC GND dewmix_spiral dout={geo_lomatch_dout} w={geo_lomatch_w}

* Estimated wire loads of the feeds from the pads, not drawn: RF ~80 um of TopMetal2 to the
* coupler, each LO ~40 um to its match
XCWRF RF GND cparasitic c=8f
XCWLP LOP GND cparasitic c=4f
XCWLN LON GND cparasitic c=4f
* Estimated wire loads of the bias lines, ~300 um of Metal2 each across the die
XCWVBQ VBQ GND cparasitic c=20f
XCWGI IGMI GND cparasitic c=15f
XCWGQ IGMQ GND cparasitic c=15f
XCWFI IIFI GND cparasitic c=15f
XCWFQ IIFQ GND cparasitic c=15f
XCWBI IBUFI GND cparasitic c=15f
XCWBQ IBUFQ GND cparasitic c=15f

* The sum loop stands last so that the other blocks keep their mismatch draws.
XSUM VCC GND OIP OIN OQP OQN BGI BGQ IGMI IGMQ dewmix_sumloop
.ends dewmix_qrf
