* dewmix twotone: the whole channel with two equal RF tones, for IM3 on the transistors
*
* Tones 30.2 and 30.3 GHz (IF 200 and 300 MHz) put the third-order products at 30.1 and 30.4 GHz
* (IF 100 and 400 MHz), so a 10 ns window holds whole periods of all of them. The run is 20 ns
* longer than conv and is read from 45 to 65 ns, so that the coupling capacitors have settled
* further under these weak products (at -30 dBm a tone the 100 MHz product moves 0.7 dB against
* a 25 to 45 ns reading).
.include header.spice
.include cells.spice
.include hier.spice

.param ptone_dbm=-20
.param plo_dbm=0
.param atone={sqrt(8*50*1e-3*10**(ptone_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

* RF: the two tones in series, 50 ohm source
VRF1 rf1 0 dc 0 sin(0 {atone} 30.2e9 0 0 0)
VRF2 rf2 rf1 dc 0 sin(0 {atone} 30.3e9 0 0 0)
RRF rf2 rf 50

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
tran 2p 65n 24n 2p
wrdata twotone.dat v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
