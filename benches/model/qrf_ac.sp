* dewmix_qrf ac: the coupler into the transconductors, then the IF chain's transimpedance in place
*
* The qrf IP with its LO pair held as in s11_qrf (2.25 V through the two 50 ohm source resistors,
* each quad held switched). First RF alone: 1 V through 50 ohm is an incident wave of 0.5 V, read
* at the pin and at TI and TQ, the core's RFI and RFQ pins. In 10 MHz steps, so that 30.1 GHz and
* the second model tone, 30.11 GHz, are points of the run. Then RF off and 1 A into each quad's
* output pair as in chain.sp (i_d = 2 A), read at the amplifier outputs (za) and the loaded buffer
* outputs (zt).
.include header.spice
.include cells.spice
.include hier.spice

VCC vcc 0 {vdd}
IREF vcc iref 100u

VRFS rfs 0 dc 0 ac 1
RRF rfs rf 50

VHOLD hp hn dc 2.25
RLOP hp lop 50
RLON hn lon 50

XDUT vcc 0 rf lop lon iref ifip ifin ifqp ifqn dewmix_qrf
RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

IINI xdut.oip xdut.oin dc 0 ac 0
IINQ xdut.oqp xdut.oqn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* coupler
ac lin 21 30.0e9 30.2e9
let t_in = v(rf)/0.5
let h_ti = v(xdut.ti)/0.5
let h_tq = v(xdut.tq)/0.5
wrdata coupler.dat t_in h_ti h_tq

* chain
alter @vrfs[acmag]=0
alter @iini[acmag]=1
alter @iinq[acmag]=1
ac dec 40 1e6 40e9
let za_i = (v(xdut.aip) - v(xdut.ain))/2
let zt_i = (v(ifip) - v(ifin))/2
let za_q = (v(xdut.aqp) - v(xdut.aqn))/2
let zt_q = (v(ifqp) - v(ifqn))/2
wrdata chain.dat za_i zt_i za_q zt_q
.endc
.end
