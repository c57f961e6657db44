* dewmix_hybrid: lumped 3 dB 90-degree coupler of the quadrature-RF mode (doc/blocks/hybrid.md)
.subckt dewmix_hybrid RF TI TQ GND

* drawn geometry (um), read by tools/spiral.py and by the layout
.param geo_pair_dout = 128.6
.param geo_pair_w = 8
.param geo_tail_dout = 62.5
.param geo_tail_w = 8
* the pair's lower edge over the RF landing's, the loops' gaps, the tails' distance from the pair
.param geo_pair_bottom = 36
.param geo_gap = 8
.param geo_tail_space = 40
* hairpins: the THRU and CPL runs geo_lead_rise over the loops, the TI and TQ runs one space
* above them, the pins geo_pin_x either side of the axis and geo_pin_rise over the runs
.param geo_lead_rise = 30
.param geo_lead_w = 10
.param geo_feed_w = 8
.param geo_hairpin_space = 5
.param geo_pin_x = 9
.param geo_pin_rise = 19.4

* track lengths along their middles
.param len_rf = {geo_gap/2 + geo_pair_bottom + geo_pair_dout - 6}
.param hp_rise = {geo_pair_w/2 + geo_lead_rise + geo_lead_w/2}
.param hp_run = {geo_pair_dout/2 + geo_tail_space + geo_tail_w/2 - geo_gap/2 - geo_pair_w/2}
.param hp_drop = {geo_tail_w/2 + geo_lead_rise + geo_lead_w/2}
.param hp_up = {geo_tail_w/2 + geo_lead_rise + geo_lead_w + geo_hairpin_space + geo_feed_w/2}
.param hp_back = {geo_pair_dout/2 + geo_tail_space + 1.5*geo_tail_w + geo_gap - geo_pin_x}
.param hp_overlap = {geo_pair_dout/2 + geo_tail_space + geo_tail_w/2 - geo_pin_x}
.param hp_apart = {geo_lead_w/2 + geo_hairpin_space + geo_feed_w/2}
.param hp_risers = {geo_tail_w + geo_gap}

* --- RF feed, from the pad's landing up the inside of the pair ------------------------------
XFRF RF RFE GND dewmix_lead len={len_rf} w={geo_pair_w}

* --- coupled pair -------------------------------------------------------------------------
XPAIR RFE THRU CPL ISO GND dewmix_spiral_pair dout={geo_pair_dout} w={geo_pair_w}
* cross capacitance: 25 fF of overlap at each end from the stack, so the RF end needs 89 fF more;
* the far end is already near its value
XCX1 RFE CPL cap_cmim w=7.67u l=7.67u
XCX2 THRU ISO cap_cmim w=2.04u l=2.04u
* ISO ground: loop B's own 29 fF at that end is short of the 64 fF it needs
XCISO ISO GND cap_cmim w=4.8u l=4.8u
* 50 ohm: 1.65/10 sq x 260 ohm + two 3.5 ohm heads
XRISO ISO GND GND rppd w=10u l=1.65u b=0 m=1

* --- 50 to 100 ohm tails, each between its hairpin's lead and feed -------------------------
XHPI THRU THRUT TIT TI GND dewmix_hairpin rise={hp_rise} run={hp_run} drop={hp_drop} up={hp_up}
+ back={hp_back} pin={geo_pin_rise} overlap={hp_overlap} apart={hp_apart} risers={hp_risers}
+ wl={geo_lead_w} wf={geo_feed_w} space={geo_hairpin_space}
XHPQ CPL CPLT TQT TQ GND dewmix_hairpin rise={hp_rise} run={hp_run} drop={hp_drop} up={hp_up}
+ back={hp_back} pin={geo_pin_rise} overlap={hp_overlap} apart={hp_apart} risers={hp_risers}
+ wl={geo_lead_w} wf={geo_feed_w} space={geo_hairpin_space}
XTAILI THRUT TIT GND dewmix_spiral dout={geo_tail_dout} w={geo_tail_w}
XTAILQ CPLT TQT GND dewmix_spiral dout={geo_tail_dout} w={geo_tail_w}
* Each branch turns about 0.5 deg per fF here, so these two set the quadrature. TQ takes 18 fF
* more than TI: loop B's larger ground capacitance at CPL lowers that branch's impedance level,
* and the larger shunt here puts the two outputs back in balance.
XCTI TI GND cap_cmim w=3.38u l=3.38u
XCTQ TQ GND cap_cmim w=4.81u l=4.81u
.ends dewmix_hybrid


* A straight TopMetal2 feed (P1 to P2), len long and w wide (um): the segment and capacitance forms
* of the loops below.
.subckt dewmix_lead P1 P2 GND len=100 w=8
.param sl = {len*1e-6}
.param sw = {w*1e-6}
.param l = {spiral_ls(sl, sw, 3e-6)}
.param r = {spiral_r(sl, sw, 0.011, 3e-6)}
.param c = {cap_cpara*(3.233e-6*sw + 2*31.175e-12)*sl}
R1 P1 N1 {r} tc1=0.002 tc2=-2e-6
L1 N1 P2 {l}
C1 P1 GND {c/2}
C2 P2 GND {c/2}
.ends dewmix_lead


* A tail's hairpin on TopMetal2: the lead from the pair's end (P1) rises, runs out and drops into
* the tail (P2); the feed leaves the tail's other end (P3), rises, runs back one space above the lead
* and rises to the pin (P4). Lengths in um along the middles. The runs and the two risers at the
* tail carry opposite currents, so their mutuals take off much of the runs' inductance. Left out:
* the mutuals of segments further apart than the runs' length, and any coupling to the loops.
* The runs' facing edges use the kit's Magic sidewall figure for TopMetal2 (227.323 aF, offset
* 1.893 um).
.subckt dewmix_hairpin P1 P2 P3 P4 GND rise=39 run=100.3 drop=39 up=53 back=115.3 pin=19.4
+ overlap=99.3 apart=14 risers=16 wl=10 wf=8 space=5
.param sl = {wl*1e-6}
.param sf = {wf*1e-6}
.param len_lead = {(rise + run + drop)*1e-6}
.param len_feed = {(up + back + pin)*1e-6}
.param ll = {spiral_ls(rise*1e-6, sl, 3e-6) + spiral_ls(run*1e-6, sl, 3e-6) + spiral_ls(drop*1e-6, sl, 3e-6)}
.param lf = {spiral_ls(up*1e-6, sf, 3e-6) + spiral_ls(back*1e-6, sf, 3e-6) + spiral_ls(pin*1e-6, sf, 3e-6)}
.param m = {spiral_mp(overlap*1e-6, apart*1e-6) + spiral_mp(drop*1e-6, risers*1e-6)}
.param cl = {cap_cpara*(3.233e-6*sl + 2*31.175e-12)*len_lead}
.param cf = {cap_cpara*(3.233e-6*sf + 2*31.175e-12)*len_feed}
.param cs = {cap_cpara*227.323e-18*overlap/(space + 1.893)}
RLD P1 NL {spiral_r(len_lead, sl, 0.011, 3e-6)} tc1=0.002 tc2=-2e-6
LLD NL P2 {ll}
RFD P3 NF {spiral_r(len_feed, sf, 0.011, 3e-6)} tc1=0.002 tc2=-2e-6
LFD NF P4 {lf}
KLF LLD LFD {-m/sqrt(ll*lf)}
CL1 P1 GND {cl/2}
CL2 P2 GND {cl/2}
CF1 P3 GND {cf/2}
CF2 P4 GND {cf/2}
CS1 P1 P4 {cs/2}
CS2 P2 P3 {cs/2}
.ends dewmix_hairpin


* Stacked pair of square one-turn loops: A (A1 to A2) on TopMetal2 over B (B1 to B2) on
* TopMetal1, same footprint, A1 over B1. One turn each, so neither loop needs an underpass.
* dout is the outer side and w the width, in um. Not in the model: the loops' gap, the ends'
* overlap with the leads, the substrate's loss (the capacitance goes straight to GND), and any
* coupling to the tail loops and the RF feed inside the pair. The EM solve of the drawing brings
* them all.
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
