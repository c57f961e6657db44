* dewmix nf: DSB noise figure at 100 MHz IF, I channel, a two-part estimate
*
* ngspice has no periodic noise analysis, so the figure is an estimate in two parts (the plan,
* Noise (stretch); design review R12): the gain with the LO running, the noise with the quads
* held switched as in s11.
*  1. Gain. A short transient with the LO running (0 dBm a side through 50 ohm and a 2 pF kit
*     MIM DC block, exact quadrature, as conv) and RF at -30 dBm, 30.5 GHz (a 500 MHz IF):
*     G = |v_d(IF, 500 MHz)| / |v(rf pin, 30.5 GHz)| over 1 to 3 ns (one IF period, after
*     1 ns of settling).
*  2. Noise, each LO pair held by a floating 1.5 V through 50 ohm a side (s11's hold):
*     (a) .noise at 100 MHz, output v(ifip,ifin): N_IF, the output noise power of the I
*         channel's IF-side sources (XCHI: IF amplifier and buffer; the I quad's loads
*         XRLP/XRLN; XBIAS);
*     (b) .noise at 30.1 GHz, output v(oip,oin), the I core's output: N_RF, the RF-side
*         sources (XCORE.XGMI, the I quad's switches XQ5..XQ8 and its LO attenuator
*         XRCP/XRCN/XRAP/XRAN/XRBP/XRBN, whose noise reaches the switch bases), and N_src,
*         the RF source resistor's share;
*     (c) AC at 30.1 GHz: the pin transfer H = v(rf)/v(rfs), and the bench temperature.
*  measure/noise.py (the post step) then takes, with the source referred to T0 = 290 K:
*     F_RF  = 1 + (N_RF / N_src) (T / T0)          (one node: its transimpedance cancels;
*                                                   T the bench's temperature, N_src's)
*     N_src,IF = 2 x 4 k T0 50 |H|^2 x G^2         (the source's noise at the pin, both sidebands)
*     F_DSB = F_RF + N_IF / N_src,IF,   nf_dsb_db = 10 log10 F_DSB
*  and prints nf_dsb_db, nf_rf_part_db (10 log10 F_RF), nf_if_part_db (what the IF side adds),
*  nf_gain_db (G). The deck prints the held I quad's current split (>= 0.99 expected).
*  measure/noise.py names the groups. Extracted, the core's HBTs keep flat names (xqdi_xq5)
*  but its resistors and MIMs are renumbered X0, X1, ... at every layout change, so the post
*  step finds them by the nets they touch in the run's cells.spice (the I loads on OIP/OIN,
*  the I attenuator on LOIP/LOIN/xqdi_*, the I transconductor's on xgmi_*/IGMI); from the
*  schematic it finds the same devices by walking the core's cells in that netlist.
*  A device outside the groups is not counted, and an entry with no noisy device fails the run.
* Left out (an estimate): noise of the switches and of the LO attenuator during the LO
* transitions (held, the pairs pass almost none of the base noise), noise folded from the
* LO harmonics (3 LO +- IF and above), flicker noise upconverted by the switching, the Q
* transconductor's noise that reaches the I core through the shared RF pin (about 1 % of the
* RF part), and the IF response between 500 MHz (where G is taken) and 100 MHz.
* The 1 kOhm || 200 fF load stands for the next stage's input: its resistor is noiseless here
* (noisy=0), as the specification's NF is the mixer's own.
.include cells/dewmix.sp

.param prf_dbm=-30
.param plo_dbm=0
* open-circuit amplitude of a source offering P into 50 ohm: sqrt(8 R P)
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

* RF: 50 ohm source. The tone drives the gain transient; "ac 1" drives the AC and noise runs.
VRFS rfs 0 dc 0 ac 1 sin(0 {arf} 30.5e9 0 0 0)
RRF rfs rf 50

* LO, 30 GHz, as conv: Q is I delayed by a quarter period (Q lags I by 90 deg); every source
* starts from zero, so the DC blocks hold no offset when the LO starts
VLOIP sip 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} 30e9 0 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} 30e9 {1/(4*30e9)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} 30e9 {1/(4*30e9)} 0 180)
RLOIP sip bip 50
RLOIN sin bin 50
RLOQP sqp bqp 50
RLOQN sqn bqn 50
* DC blocks: 2 pF kit MIM (2.7 ohm at 30 GHz)
XCLOIP bip cip cap_cmim w=36.5u l=36.5u
XCLOIN bin cin cap_cmim w=36.5u l=36.5u
XCLOQP bqp cqp cap_cmim w=36.5u l=36.5u
XCLOQN bqn cqn cap_cmim w=36.5u l=36.5u
* Links from the DC blocks to the LO pins: open (1 Gohm) while the quads are held, 1 mohm
* while the LO runs (altered before the transient)
RKIP cip loip 1g
RKIN cin loin 1g
RKQP cqp loqp 1g
RKQN cqn loqn 1g
* Hold, as s11: a floating 1.5 V through 50 ohm a side; 0.3 V base to base behind the quad's
* LO attenuator. Opened (1 Gohm) before the transient.
VHOLDI hip hin dc 1.5
RHIP hip loip 50
RHIN hin loin 50
VHOLDQ hqp hqn dc 1.5
RHQP hqp loqp 50
RHQN hqn loqn 50

XDUT vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn dewmix

* Loads: 1 kOhm || 200 fF differential, the next stage's input, noiseless (see above)
RLI ifip ifin 1k noisy=0
CLI ifip ifin 200f
RLQ ifqp ifqn 1k noisy=0
CLQ ifqp ifqn 200f

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
echo "method: DSB NF estimate with the quads held switched: F = 1 + (N_RF/N_src)(T/T0) (noise at 30.1 GHz at the I core output) + N_IF/(2 x 4kT0 x 50 x |H|^2 x G^2) (noise at 100 MHz at the I output; G from a transient at 500 MHz IF); source at T0 = 290 K; leaves out switching-transition noise, noise folded from LO harmonics and flicker upconversion"

* --- 2. the quads held switched
* names below the core's cells: joined by '_' when the core runs extracted (xqdi_xq5), by '.'
* from its schematic (--schematic). An op with both spellings of one switch saved tells which;
* with neither or both, core_sep stays unset and the first probe that uses it fails the run.
save all @q.xdut.xcore.xqdi_xq5.qnpn13g2[ic] @q.xdut.xcore.xqdi.xq5.qnpn13g2[ic]
op
set core_flat = ( $&@q.xdut.xcore.xqdi_xq5.qnpn13g2[ic] )
set core_nested = ( $&@q.xdut.xcore.xqdi.xq5.qnpn13g2[ic] )
if $#core_flat = 1 & $#core_nested = 0
  set core_sep = "_"
end
if $#core_flat = 0 & $#core_nested = 1
  set core_sep = "."
end
delete all
echo names below xdut.xcore joined by {$core_sep}
* collector currents of the I quad's switches: Q5/Q6 share EP, Q7/Q8 share EN
let i5 = @q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic]
let i6 = @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic]
let i7 = @q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic]
let i8 = @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic]
let split_i_ep = i5/(i5+i6)
let split_i_en = i8/(i7+i8)
print split_i_ep split_i_en
* (a) IF side: 100 MHz at the I output. With one point a run makes one plot, the densities
* (V/rtHz) of every device and of the total, and stays the current plot: write it whole
* (some sub-source names hold spaces, so an ascii raw file rather than wrdata)
noise v(ifip,ifin) vrfs lin 1 100e6 100e6 1
write nf_if.raw
* (b) RF side: 30.1 GHz at the I core's output
noise v(xdut.oip,xdut.oin) vrfs lin 1 30.1e9 30.1e9 1
write nf_rf.raw
* only the nodes needed from here on (a save list before .noise stops it)
save v(rf) v(rfs) v(ifip) v(ifin)
* (c) the pin transfer at 30.1 GHz (three points: ngspice drops the end of a two-point sweep),
* and the bench temperature in kelvin
ac lin 3 29.9e9 30.1e9
let tsim_k = 0*real(v(rf)) + @rrf[temp] + 273.15
wrdata nf_pin.dat v(rf) v(rfs) tsim_k

* --- 1. the LO running: open the hold, close the LO links
alter rhip 1g
alter rhin 1g
alter rhqp 1g
alter rhqn 1g
alter rkip 1m
alter rkin 1m
alter rkqp 1m
alter rkqn 1m
* (no operating-point table in the log)
option noinit
tran 0.4p 3n 0.9n 0.4p
wrdata nf_gain.dat v(rf) v(ifip) v(ifin)
.endc
.end
