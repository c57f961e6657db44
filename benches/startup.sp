* dewmix startup: VBQ after the supply and the reference current ramp up from 0 V
*
* The whole circuit with its loads, RF and LO at rest through their 50 ohm sources and DC blocks.
* The reference point is an operating point steered by .nodeset to the intended state, so that a
* latch which the operating point could also land in is not taken as the target. It must lie
* within 50 mV of the design line, or the bench prints an error and no vbq_err_mv.
* The design line sits 1.5 % under the stack budget's (2.68 V at 3.3 V and 27 C, +0.25 V/V,
* -1.04 mV/K), as dewmix_bias's feedback divider sets it (0.490 for 0.483):
*   VBQ_line = 2.642 V + 0.2464 (VCC - 3.3 V) - 1.025 mV/K (T - 27 C)
* Then VCC ramps from 0 V to vdd, IREF with it, twice: in 100 ns (a hard edge, where VBQ's own
* overshoot could carry it into a latch at VCC) and in 20 us (slow enough that every node follows
* the supply, so any state the circuit can rest in on the way is held).
* Figures: vbq_op_v, vbq_line_v, vbq_op_dev_mv (operating point against the line); for each ramp
* VBQ at the end of the run (vbq_end_fast_v, vbq_end_slow_v) and the last time VBQ was more than
* 20 mV from the operating point, counted from the start of the ramp (vbq_settle_us for the fast
* ramp, vbq_settle_slow_us); vbq_err_mv: |VBQ at the end - VBQ at the operating point|, the worse ramp.
.include cells/dewmix.sp
* gear and tight reltol for the kit's HBTs; abstol and vntol one decade looser than the defaults,
* since the default ones stalled Newton where VBQ enters regulation (hot, 100 ns ramp)
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5
.csparam vddp={vdd}

* supply: 0.1 ohm source with 100 nF of board decoupling, which also rounds the ramp's corners
VCC vsup 0 dc {vdd} pwl(0 0 100n {vdd})
RSUP vsup vcc 0.1
CSUP vcc 0 100n
* bench reference: 100 uA scaled with the supply; like any real source it cannot lift IREF above
* VCC, so it gives out as its headroom falls under about 0.1 V. The step is a bounded tanh: a hard
* limit, and an exponential that overflowed on wild Newton trials, both made the simulator stall.
BREF vcc iref i = 50u*v(vcc)/{vdd}*(1 + tanh((v(vcc) - v(iref) - 0.1)/20m))

RRF rf 0 50
RLOIP sip 0 50
RLOIN sin 0 50
RLOQP sqp 0 50
RLOQN sqn 0 50
XCLOIP sip loip cap_cmim w=36.5u l=36.5u
XCLOIN sin loin cap_cmim w=36.5u l=36.5u
XCLOQP sqp loqp cap_cmim w=36.5u l=36.5u
XCLOQN sqn loqn cap_cmim w=36.5u l=36.5u

XDUT vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn dewmix

RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

Btemp tk 0 v=temper

* steer the operating point to the intended state: VBQ near the line and the Brokaw pair conducting
.param vbqs={2.64 + 0.25*(vdd - 3.3)}
.nodeset v(xdut.vbq)={vbqs} v(xdut.xbias.f)={0.490*vbqs} v(xdut.xbias.t)={0.755*vbqs}
+ v(xdut.xbias.e)=0.55 v(xdut.xbias.x)={vdd - 1.05}
* the sum loop's nodes too: without them the operating point failed hot at 3.135 V with fast HBTs
* and slow passives (a corner crossing)
+ v(xdut.xsum.si)={vdd - 0.49} v(xdut.xsum.sq)={vdd - 0.49} v(xdut.xsum.s)={vdd - 1.52}
+ v(xdut.xsum.di)={vdd - 1.13} v(xdut.xsum.dq)={vdd - 1.13}
+ v(xdut.igmi)=1.72 v(xdut.igmq)=1.72 v(xdut.bgi)=1.13 v(xdut.bgq)=1.13

.control
* ---------------- intended state
op
let vbq_op_v = v(xdut.vbq)
let vbq_line_v = 2.642 + 0.2464*(vddp - 3.3) - 1.025e-3*(v(tk) - 27)
let vbq_op_dev_mv = (vbq_op_v - vbq_line_v)*1e3
print vbq_op_v vbq_line_v vbq_op_dev_mv
set vbq_op = "$&vbq_op_v"
set vbq_dev = "$&vbq_op_dev_mv"

* ---------------- power-up from 0 V, fast ramp
save v(xdut.vbq)
* 1 ns steps at most: with 2 ns the simulator stalled hot just after the ramp, where the regulator
* enters regulation, once the sum loop was in
tran 1n 5u 0 1n
let err = abs(v(xdut.vbq) - $vbq_op)
let stop_fast = time[length(time) - 1]
let vbq_end_fast_v = v(xdut.vbq)[length(time) - 1]
let vbq_settle_us = vecmax(time*(err gt 20m))*1e6
print vbq_end_fast_v vbq_settle_us
set vbq_fast = "$&vbq_end_fast_v"
set stop_fast = "$&stop_fast"

* ---------------- slow ramp
* 10 ns steps at most: with 50 ns the simulator stalled hot near 2.45 V, where the regulator
* snaps into regulation as the beta helper Qh leaves saturation
alter @vcc[pwl] = [ 0 0 20u $&vddp ]
tran 10n 30u 0 10n
let err = abs(v(xdut.vbq) - $vbq_op)
let stop_slow = time[length(time) - 1]
let vbq_end_slow_v = v(xdut.vbq)[length(time) - 1]
let vbq_settle_slow_us = vecmax(time*(err gt 20m))*1e6
print vbq_end_slow_v vbq_settle_slow_us

* a figure only from a steered point on the line and two whole transients
let whole = ($stop_fast gt 4.999e-6) and (stop_slow gt 29.999e-6)
if abs($vbq_dev) gt 50
  echo "error: the steered operating point is $vbq_dev mV from the design line (at most 50 mV); no vbq_err_mv"
end
if whole eq 0
  echo "error: a transient stopped early, at $stop_fast s or $&stop_slow s; no vbq_err_mv"
end
if (abs($vbq_dev) le 50) and (whole eq 1)
  let vbq_err_mv = max(abs($vbq_fast - $vbq_op), abs(vbq_end_slow_v - $vbq_op))*1e3
  print vbq_err_mv
end
.endc
.end
