* dewmix_qrf conv: the quadrature-RF mode in transient, two RF tones against one LO for both quads
*
* As conv, with one differential LO: flo (30 GHz unless set) at plo_dbm (0 dBm unless set)
* available a side through 50 ohm and a kit MIM DC block, on LOP/LON, which the IP splits to both
* quads in phase. RF: flo + 100 MHz and flo + 1.5 GHz at -30 dBm available each, through 50 ohm,
* into the on-chip coupler. Loads: 1 kOhm || 200 fF differential on each output. IREF: 100 uA.
* Windows, step and post step are conv's (extract.py averages three windows from 25 to 45 ns,
* 5 ns apart). The post step reads flo and plo_dbm from SIGNOFF_FLO and SIGNOFF_PLO_DBM.
* Figures: cg_i_db, cg_q_db, cg_min_db, bw_dev_db, phase_err_deg, q_minus_i_deg, iq_gain_db
* (Q less I), lo_rf_iso_db.
.include cells/dewmix_qrf.sp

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

* LO: both sources start from zero (no DC before the start), so the DC blocks hold no offset
VLOP slp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
VLON sln 0 dc 0 sin(0 {alo} {flo} 0 0 180)
RLOP slp blp 50
RLON sln bln 50
* DC blocks: 2 pF kit MIM (2.7 ohm at 30 GHz)
XCLOP blp lop cap_cmim w=36.5u l=36.5u
XCLON bln lon cap_cmim w=36.5u l=36.5u

XDUT vcc 0 rf lop lon iref ifip ifin ifqp ifqn dewmix_qrf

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
