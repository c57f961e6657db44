* dewmix_hybrid: lumped 3 dB 90-degree coupler for the quadrature-RF mode, IHP SG13G2.
*
* Two stacked one-turn loops, loop A on TopMetal2 from RF to THRU and loop B on TopMetal1 from
* CPL to ISO, A's ends over B's ends, so k comes from the stacking alone and the 2.8 um of oxide
* between the loops gives part of the cross capacitance. MIM capacitors add the rest. The pair is
* a 50 ohm coupler (RF and ISO), and at each output a TopMetal2 tail loop with a MIM to ground at
* its far end steps THRU and CPL up to the 100 ohm of TI and TQ. ISO is terminated in 50 ohm of
* rppd. TQ leads TI by 90 deg (the coupled port of a backward-wave coupler leads its through
* port), so TI feeds the I transconductor and TQ the Q one, and for RF above the LO the Q
* channel's IF leads the I channel's.
*
* Why this form. A single-section lumped branch-line, worked on the same ideal elements at 50/100
* ohm, held quadrature only near 30 GHz (7 deg off at 26 GHz, S11 above -8 dB over 36 GHz, by
* the plan's figures), so the coupled pair is used. The pair alone cannot take 50 ohm in and give
* 100 ohm out: a search over every capacitor a two-loop coupler can carry (ground and cross, both
* loops, both ends) found no element set that is matched, isolated and in quadrature at once with
* those terminations. The transform therefore sits outside the pair. We put one at each output
* rather than one at the RF port, because equal loads on TI and TQ then reflect into ISO and
* not back to RF, so S11 is the pair's own match and the transconductors' -j43 ohm does not
* reach the pin; its cost is a second tail loop (0.2 dB of the loss).
*
* Design working (30.1 GHz, ideal elements first). An even/odd split of the symmetric coupler
* gives k = 1/sqrt(2) for 3 dB, wL = sqrt(2) Z0 (374 pH at 50 ohm), w Cg = 1/Z0e (44 fF a node)
* and w(Cg + 2 Cm) = 1/Z0o (106 fF of cross capacitance at each end). Each tail is the
* low-pass L-section from 50 to 100 ohm: w Lt = 50 ohm (265 pH), and w Ct = 1/100 ohm (53 fF) at
* TI or TQ. With loss and the loops' own capacitance in the model, the set was then searched for
* 90 deg and 0 dB at 30.1 GHz together with the match over 26-40 GHz. The loops' substrate and
* cross capacitance stand in for most of the ground MIMs, and the sizes below came out of that
* search on the model (the python circuit solver used for it is not kept; block_hybrid reads the
* cell as it is).
*
* Checks of the loop's inductance (tools/spiral.py on the pair's loop, d_out 128.6 um, w 8 um):
* current sheet 332 pH, Grover's square loop with 3 um of thickness 304 pH, the partial-inductance
* sum 305 pH (TopMetal2) and 314 pH (TopMetal1). The current-sheet form has no thickness and reads
* 8 to 9 % high for one turn of 3 um metal; the cell uses it, and the EM solve of the drawn pair
* settles which is right (L 8 % low moves the quadrature by about 0.7 deg). The kit's inductor2
* PCell gives no estimate to compare: its lEstim stays 33.303 pH (its default octagon, w 2 um,
* d 15.48 um, one turn) whatever the geometry, and its code holds no estimator. For that default
* octagon the current sheet (octagonal coefficients) reads 35.2 pH, 6 % above it.
.subckt dewmix_hybrid RF TI TQ GND

* drawn geometry (um), read by tools/spiral.py and by the layout
.param geo_pair_dout = 128.6
.param geo_pair_w = 8
.param geo_tail_dout = 110.7
.param geo_tail_w = 8

* --- coupled pair -------------------------------------------------------------------------
XPAIR RF THRU CPL ISO GND dewmix_spiral_pair dout={geo_pair_dout} w={geo_pair_w}
* cross capacitance: 25 fF of overlap at each end from the stack, so the RF end needs 89 fF more;
* the far end is already near its value
XCX1 RF CPL cap_cmim w=7.67u l=7.67u
XCX2 THRU ISO cap_cmim w=2.04u l=2.04u
* ISO ground: loop B's own 29 fF at that end is short of the 64 fF it needs
XCISO ISO GND cap_cmim w=4.8u l=4.8u
* 50 ohm: 1.65/10 sq x 260 ohm + two 3.5 ohm heads
XRISO ISO GND GND rppd w=10u l=1.65u b=0 m=1

* --- 50 to 100 ohm tails ------------------------------------------------------------------
XTAILI THRU TI GND dewmix_spiral dout={geo_tail_dout} w={geo_tail_w}
XTAILQ CPL TQ GND dewmix_spiral dout={geo_tail_dout} w={geo_tail_w}
* TQ takes 13 fF more than TI: loop B's larger ground capacitance at CPL lowers that branch's
* impedance level, and the larger shunt here puts the two outputs back in balance
XCTI TI GND cap_cmim w=4.27u l=4.27u
XCTQ TQ GND cap_cmim w=5.15u l=5.15u
.ends dewmix_hybrid


* Stacked pair of square one-turn loops: A (A1 to A2) on TopMetal2 over B (B1 to B2) on
* TopMetal1, same footprint, A1 over B1. One turn each, so neither loop needs an underpass.
* dout is the outer side and w the width, in um.
*
* Layer stack (the kit's interconnect description, typical): TopMetal2 3 um thick, its bottom
* 11.23 um up; TopMetal1 2 um thick, its bottom 6.43 um up, so the loops' centres are 5.3 um
* apart; oxide er 4.1. Capacitance per the kit's Magic extraction rules (typical): TopMetal2 over
* TopMetal1 12.965 aF/um2; TopMetal1 to substrate 5.649 aF/um2 and 37.383 aF/um an edge;
* TopMetal2's edges 31.175 aF/um to substrate (its area sees only loop B). All of them scale with
* the kit's oxide tolerance cap_cpara (0.9, 1, 1.1 at bcs, typical, wcs).
*
* Metal: TopMetal2 11 mohm/sq over 3 um (rho 3.3e-8 ohm m), TopMetal1 18 mohm/sq over 2 um
* (3.6e-8 ohm m), both +0.4 %/K. At 30 GHz the skin depth is 0.53 and 0.55 um at 27 C, so R
* follows sqrt(rho): tc1 and tc2 below are that square root's expansion. R is held at its
* 30.1 GHz value across the sweep (it would scale with sqrt(f)).
.func spiral_ls(l, w, t) {1.25663706e-6*l/6.28318531*(ln(2*l/(w + t)) + 0.50049 + (w + t)/(3*l))}
.func spiral_mp(l, d) {1.25663706e-6/6.28318531*(l*ln(l/d + sqrt(1 + (l/d)**2)) - sqrt(l*l + d*d) + d)}
.func spiral_g(u, h) {0.5*(u*u - h*h)*ln(u*u + h*h) - 1.5*u*u + 2*u*h*atan(u/h)}
.func spiral_lmohan(dout, w) {1.25663706e-6*(dout - w)*1.27/2*(ln(2.07*(dout - w)/w)
+ + 0.18*w/(dout - w) + 0.13*(w/(dout - w))**2)}
.func spiral_r(len, w, rsh, t) {rsh*t*len/(w*sqrt(rsh*t/(3.14159265*30.1e9*1.25663706e-6))
+ *(1 - exp(-t/sqrt(rsh*t/(3.14159265*30.1e9*1.25663706e-6)))))}

.subckt dewmix_spiral_pair A1 A2 B1 B2 GND dout=128.6 w=8
.param sd = {dout*1e-6}
.param sw = {w*1e-6}
.param ta = 3e-6
.param tb = 2e-6
.param h = 5.3e-6
* side along the centre line, and each loop's length
.param a = {sd - sw}
.param len = {4*a}

* current sheet, square, one turn
.param l = {spiral_lmohan(sd, sw)}

* coupling from the partial inductances of the sides: each loop's four self terms less its
* opposite sides' mutuals, and between the loops the stacked sides at the strips' geometric
* mean distance less the opposite sides'
.param gmd = {exp((spiral_g(sw, h) - spiral_g(0, h))/(sw*sw))}
.param la = {4*spiral_ls(a, sw, ta) - 4*spiral_mp(a, a)}
.param lb = {4*spiral_ls(a, sw, tb) - 4*spiral_mp(a, a)}
.param m = {4*spiral_mp(a, gmd) - 4*spiral_mp(a, sqrt(a*a + h*h))}
.param k = {m/sqrt(la*lb)}

.param ra = {spiral_r(len, sw, 0.011, ta)}
.param rb = {spiral_r(len, sw, 0.018, tb)}

.param cab = {cap_cpara*12.965e-6*sw*len}
.param ca = {cap_cpara*2*31.175e-12*len}
.param cb = {cap_cpara*(5.649e-6*sw + 2*37.383e-12)*len}

RA A1 NA {ra} tc1=0.002 tc2=-2e-6
LA NA A2 {l}
RB B1 NB {rb} tc1=0.002 tc2=-2e-6
LB NB B2 {l}
KAB LA LB {k}
CA1 A1 GND {ca/2}
CA2 A2 GND {ca/2}
CB1 B1 GND {cb/2}
CB2 B2 GND {cb/2}
CAB1 A1 B1 {cab/2}
CAB2 A2 B2 {cab/2}
.ends dewmix_spiral_pair


* One square one-turn loop on TopMetal2 (P1 to P2), nothing under it; the same equations as the
* pair's loop A, with TopMetal2's area and edges to substrate.
.subckt dewmix_spiral P1 P2 GND dout=110.7 w=8
.param sd = {dout*1e-6}
.param sw = {w*1e-6}
.param len = {4*(sd - sw)}
.param l = {spiral_lmohan(sd, sw)}
.param r = {spiral_r(len, sw, 0.011, 3e-6)}
.param c = {cap_cpara*(3.233e-6*sw + 2*31.175e-12)*len}
R1 P1 N1 {r} tc1=0.002 tc2=-2e-6
L1 N1 P2 {l}
C1 P1 GND {c/2}
C2 P2 GND {c/2}
.ends dewmix_spiral
