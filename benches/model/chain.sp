* dewmix chain: the IF chain's transimpedance in place, from the quad outputs to the loaded buffer
*
* A differential AC current between OP and ON of each quad stands for the switches' IF current:
* 1 A from OP into ON is i_d = 2 A in the quads' convention (current drawn from OP less from ON).
* The quads are held switched as in s11, so their loads, output capacitance and the IF
* amplifier's input are all in place. za: amplifier output (AP - AN) over i_d; zt: buffer output
* over i_d.
.include header.spice
.include cells.spice
.include hier.spice

VCC vcc 0 {vdd}
IREF vcc iref 100u
RRF rf 0 50

VHOLDI hip hin dc 1.5
RLOIP hip loip 50
RLOIN hin loin 50
VHOLDQ hqp hqn dc 1.5
RLOQP hqp loqp 50
RLOQN hqn loqn 50

XDUT vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn dewmix
RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

IINI xdut.oip xdut.oin dc 0 ac 1
IINQ xdut.oqp xdut.oqn dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 40e9
let za_i = (v(xdut.aip) - v(xdut.ain))/2
let zt_i = (v(ifip) - v(ifin))/2
let za_q = (v(xdut.aqp) - v(xdut.aqn))/2
let zt_q = (v(ifqp) - v(ifqn))/2
wrdata chain.dat za_i zt_i za_q zt_q
.endc
.end
