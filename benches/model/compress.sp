* dewmix compress: the whole channel, RF pin to the loaded buffer outputs, one tone at 30.1 GHz
*
* The model bench runs it at -30, -16 and -10 dBm and takes the cubic from the gain's fall from
* the first level to each of the others.
* Only the IF tone differs between the levels, so the LO-start step that conv waits out is common
* to the runs. Three windows from 5 to 25 ns, 5 ns apart, read the same compression as conv's
* 25 to 45 ns within 0.0003 dB (tt, -30 to -10 dBm, on a 45 ns run).
.include header.spice
.include cells.spice
.include hier.spice

.param prf_dbm=-30
.param plo_dbm=0
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

* RF through 50 ohm
VRF1 rf1 0 dc 0 sin(0 {arf} 30.1e9 0 0 0)
RRF rf1 rf 50

* LO as in conv
VLOIP sip 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} 30e9 0 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} 30e9 {0+1/(4*30e9)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} 30e9 {0+1/(4*30e9)} 0 180)
RLOIP sip bip 50
RLOIN sin bin 50
RLOQP sqp bqp 50
RLOQN sqn bqn 50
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
tran 2p 25n 4n 2p
wrdata compress.dat v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
