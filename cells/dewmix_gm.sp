* dewmix_gm: Gilbert micromixer transconductor, IHP SG13G2 npn13G2, 3.3 V.
*
* RF -> MIM DC block -> series rppd r -> node X. At X: diode Q1 (X to its emitter resistor) and
* the emitter of common-base Q3 (collector OP). Q2 mirrors Q1 (base at X, same emitter
* resistor); its collector current is taken through cascode Q4 to ON. A rise at X pushes current
* into Q1 (so Q2, i.e. ON, rises) and out of Q3 (OP falls): i_d = i_OP - i_ON = -(current into X),
* class AB, since the loop V(IB) = VBE(Q1) + I(Q1) RE + VBE(Q3) holds roughly the product
* I(Q1) I(Q3), not the sum.
* Z_in = r + Z_X per transconductor, Z_X = (1/gm + re) || (1/gm + re + RE) = 54.4 || 124.4
* = 37.9 ohm at 1 mA (1/gm = 25.9 ohm, re = 28.5 ohm at Nx=1), and r carries no DC. At 26-40 GHz
* the capacitance at the pin, N1 and X (about 11 fF each) pulls the real part down and adds
* reactance: 38.4-41.4 - j21-22 ohm at the pin for both transconductors at 30 GHz (s11, three
* corners, extracted core), so r and the DC block are set on that netlist.
*
* Bias: the 100 uA sourced into IB runs down a replica of the Q3-over-Q1 stack (Qr3 over
* Qr1, both diode-connected, Nx=1 like the main stack); the IB pin is the base line of Q3 and
* Q4, so the main stack runs at ten times the replica current. The replica's rppd Rr supplies
* the 2 (VT ln 10 + 0.9 mA re) + 1 mA RE the main stack needs on top. Rr is the same rppd as r:
* a high-rppd corner raises r and the stack current together, and cold raises the current while
* VT falls, so Z_in holds its +-10 %; the current moves 0.86 to 1.12 mA over the corners.
* The quad's conversion phase follows this current, so its spread over the mismatch set is what
* RE is for: a VBE error between stack and replica moves the current by dV / (2 VT + 1 mA RE),
* and Q1/Q2 mismatch moves the split by dV / (VT + 1 mA RE). RE costs Q3 the same 70 mV of VCB:
* Q3 VCB = VBQ - VBE(quad) - V(IB), about -0.19 V at 3.135 V, -40 C, ss/wcs with the LO off.
* Q2 VCE = VBE(Q1) = Q1 VCE.
*
* Ports: VCC GND RF OP ON IB. VCC is not used inside:
* the stack hangs from the quad's emitters and the bias from IB; the port keeps the plan's order.
.subckt dewmix_gm VCC GND RF OP ON IB

* --- RF input ---------------------------------------------------------------------------
* DC block 0.43 pF (17 x 17 um, 1.5 fF/um2): -j12 ohm at 30 GHz. Its bottom plate loads N1
* (11.2 fF, extracted core), and a larger block loses more to that plate than it gains in
* reactance. Top plate (TopMetal1) on the pin, bottom plate (Metal5) on the r side.
XCdc RF N1 cap_cmim w=17u l=17u
* Series r: rppd 10 um wide, 1.7/10 sq x 260 ohm + 2 heads of 35 ohm.um / 10 um = 51.2 ohm
* (head value by simulation). We swept r (l 1.3-2.0 um) and the block (15-19 um) for the best
* worst corner: -10.33 dB at fast_hot, 40 GHz (s11, slow_cold and fast_hot, extracted core).
* A longer r helps fast_hot and costs slow_cold, a shorter one the other way round.
XR N1 X GND rppd w=10u l=1.7u b=0 m=1

* --- core -------------------------------------------------------------------------------
* Nx=1 throughout: 1 mA sits below the fT peak (2 mA), which leaves room for the class-AB
* peaks at -10 dBm, and keeps the capacitance at X small (about 7 fF net at 30 GHz).
XQ1 X X E1 GND npn13G2 Nx=1
XQ2 Y X E2 GND npn13G2 Nx=1
* RE: 70 ohm rppd (70 mV at 1 mA), as much as Q3's VCB allows at 3.135 V, -40 C
XRE1 E1 GND GND rppd w=10u l=2.42u b=0 m=1
XRE2 E2 GND GND rppd w=10u l=2.42u b=0 m=1
XQ3 OP IB X GND npn13G2 Nx=1
XQ4 ON IB Y GND npn13G2 Nx=1

* --- bias replica ------------------------------------------------------------------------
* IB flows down Qr3 (diode) over Qr1 (diode) and Rr. The pin sits at 2 VBE(0.1 mA) + 235 mV,
* 1.67 to 1.98 V over the corners (inside 0.7 V ... VCC - 0.8 V).
XQr3 IB IB MR GND npn13G2 Nx=1
XQr1 MR MR ER GND npn13G2 Nx=1
* Rr: 19.24/2 sq x 260 ohm + 2 x 17.5 ohm heads = 2.54 kOhm, 235 mV at 93 uA (tuned to
* 0.99 mA at tt); 2 um wide to keep the head share small.
XRr ER GND GND rppd w=2u l=19.24u b=0 m=1
* Base-line decoupling: the bases of Q3/Q4 must be an RF ground; 2.0 pF (36.5 x 36.5 um) is
* 2.7 ohm at 30 GHz and, with the replica's ~3 kOhm, a 27 MHz pole.
XCib IB GND cap_cmim w=36.5u l=36.5u
.ends dewmix_gm
