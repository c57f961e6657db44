* dewmix conv: the whole mixer in transient, two RF tones against the quadrature LO
*
* LO: flo (30 GHz unless set) at plo_dbm (0 dBm unless set) available a side through 50 ohm and a
* kit MIM DC block; LO_Q lags LO_I by 90 deg. RF: flo + 100 MHz (100 MHz IF) and flo + 1.5 GHz
* (1.5 GHz IF) at -30 dBm available each, through 50 ohm. Loads: 1 kOhm || 200 fF differential on
* each output. IREF: 100 uA from a current source.
* Windows of 10 ns hold whole periods of every tone (IF 100 MHz: 1, 1.5 GHz: 15, LO: 300 at 30 GHz)
* for any LO on a 100 MHz grid. The IF coupling capacitors relax the step that the LO's start puts
* on the quads' outputs with about 11 ns, so extract.py averages three windows from 25 to 45 ns,
* 5 ns apart (--stagger), in which that term's leak alternates in sign and cancels.
* The step is 2 ps at 30 GHz (16 points an LO period) and scales with the LO period (1.5 ps at
* 40 GHz). 2 ps halves the run's time against 1 ps and moves the figures by under 0.01 dB and
* 0.12 deg (the step study is in doc/design_review.rst, finding C9).
* The post step (measure/extract.py) takes the same flo and plo_dbm from SIGNOFF_FLO and
* SIGNOFF_PLO_DBM, with the same defaults.
* Figures: cg_i_db, cg_q_db, cg_min_db, bw_dev_db, phase_err_deg, q_minus_i_deg, iq_gain_db
* (Q less I), lo_rf_iso_db.
.include cells/dewmix.sp

.param flo=30e9
.param plo_dbm=0
.param prf_dbm=-30
* open-circuit amplitude of a source offering P into 50 ohm: sqrt(8 R P)
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}
.csparam tstep={2e-12*30e9/flo}

VCC vcc 0 {vdd}
IREF vcc iref 100u

* RF: two tones in series, 50 ohm source
VRF1 rf1 0 dc 0 sin(0 {arf} {flo+100e6} 0 0 0)
VRF2 rf2 rf1 dc 0 sin(0 {arf} {flo+1.5e9} 0 0 0)
RRF rf2 rf 50

* LO: Q is I delayed by a quarter period, so Q lags I by 90 deg; every source starts from zero
* (no DC before its delay), so the DC blocks hold no offset from the operating point
VLOIP sip 0 dc 0 sin(0 {alo} {flo} 0 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} {flo} 0 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} {flo} {0+1/(4*flo)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} {flo} {0+1/(4*flo)} 0 180)
RLOIP sip bip 50
RLOIN sin bin 50
RLOQP sqp bqp 50
RLOQN sqn bqn 50
* DC blocks: 2 pF kit MIM (2.7 ohm at 30 GHz)
XCLOIP bip loip cap_cmim w=36.5u l=36.5u
XCLOIN bin loin cap_cmim w=36.5u l=36.5u
XCLOQP bqp loqp cap_cmim w=36.5u l=36.5u
XCLOQN bqn loqn cap_cmim w=36.5u l=36.5u

XDUT vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn dewmix

RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran $&tstep 45n 24n $&tstep
wrdata conv.dat v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
