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
* Why this form. A single-section lumped branch-line with the same 50/100 ohm terminations and
* inductors of Q 17, searched on ideal elements, loses 1.65 dB at 30.1 GHz, is 12.6 deg off
* quadrature at 26 GHz and 19 deg at 40 GHz, and its S11 reaches -7.6 dB at 26 GHz (TQ then lags).
* The coupled pair holds quadrature over the band, but alone it cannot take 50 ohm in and give
* 100 ohm out with only ground and cross capacitors: a search found no set matched, isolated and in
* quadrature at once. One more capacitor, RF to ISO, makes it so at 30.1 GHz (k 0.5, 348 pH, 53 fF
* a capacitor), but its isolation falls to -5 dB and its mismatch loss rises to 1.7 dB at 40 GHz,
* and k 0.5 would need the loops pulled apart. So the transform sits outside the pair, one tail
* at each output rather than one at RF: equal loads on TI and TQ then reflect into ISO, not back
* to RF, so S11 is the pair's own match and the transconductors' reactance never reaches the
* pin. The tails cost about 0.2 dB of the loss, and one loop more than a transform at RF would.
*
* Design working (30.1 GHz, ideal elements first). An even/odd split of the symmetric coupler
* gives k = 1/sqrt(2) for 3 dB, wL = sqrt(2) Z0 (374 pH at 50 ohm), w Cg = 1/Z0e (44 fF a node)
* and w(Cg + 2 Cm) = 1/Z0o (106 fF of cross capacitance at each end). Each tail is the low-pass
* L-section from 50 to 100 ohm: w Lt = 50 ohm (265 pH), and w Ct = 1/100 ohm (53 fF) at TI or TQ.
* With the loops' loss and capacitance in, the set was searched again for 90 deg and 0 dB at
* 30.1 GHz with the match over 26-40 GHz (a nodal model of these equations, not kept), which
* shrank the loop to 332 pH and left most ground capacitance to the loops themselves. The last
* step, XCTI, was set in block_hybrid to centre the quadrature into the transconductors over the
* corners and both temperature ends.
*
* block_hybrid (tt, slow_cold, fast_hot, each also at -40 and 85 C; schematic), at 30.1 GHz into
* the transconductors: TQ against TI 90 -0.42 to +0.40 deg, TQ over TI -0.28 to +0.35 dB, excess
* loss 0.49 to 0.73 dB, S11 -18.4 dB or better over 26-40 GHz, isolation 22 dB or more.
*
* Checks of the loop's inductance (tools/spiral.py, pair loop d_out 128.6 um, w 8 um): current
* sheet 332 pH, Grover's square loop with 3 um of thickness 303 pH, the partial-inductance sum
* 304 pH (TopMetal2) and 313 pH (TopMetal1). The current-sheet form has no thickness and reads 6 to
* 9 % high for one turn of thick metal; the cell uses it, and the EM solve of the drawn pair
* settles which is right. Note that this matters: with L 8.5 % lower, block_hybrid moves the
* quadrature by +0.4 deg at tt and reads 1.29 deg at slow_cold, 85 C, and -0.6 dB at fast_hot.
* The kit's inductor2 PCell gives no estimate to compare: its lEstim stays 33.303 pH (its default
* octagon, w 2 um, d 15.48 um, one turn) whatever the geometry, and its code holds no estimator.
* For that default octagon the current sheet (octagonal coefficients) reads 35.2 pH, 6 % above.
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
* Each branch turns about 0.53 deg per fF here, so these two set the quadrature. TQ takes 13 fF
* more than TI: loop B's larger ground capacitance at CPL lowers that branch's impedance level,
* and the larger shunt here puts the two outputs back in balance.
XCTI TI GND cap_cmim w=4.21u l=4.21u
XCTQ TQ GND cap_cmim w=5.15u l=5.15u
.ends dewmix_hybrid


* Stacked pair of square one-turn loops: A (A1 to A2) on TopMetal2 over B (B1 to B2) on
* TopMetal1, same footprint, A1 over B1. One turn each, so neither loop needs an underpass.
* dout is the outer side and w the width, in um. Not in the model: the loops' gap and feeds, the
* substrate's loss (the capacitance goes straight to GND), and any coupling to the tail loops,
* which must stand well apart from the pair. The EM solve of the drawing brings all three.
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
