* dewmix_quad phase bench: a channel's conversion phase against its quad current
*
* The real transconductors, I and Q, share the RF pin and drive the real quads, loaded by their
* rsil loads alone. Stand-ins: 100 uA from VCC into each IB pin (dewmix_bias) and VBQ on the bias
* line for the corner. Bench current sinks (1 MOhm across each) on the Q quad's emitter pairs move
* its pair currents while both transconductors stay at their own operating point: the sum of the
* two pairs by dsum, the split between them by dsplit (fractions of the nominal pair current).
* RF 30.1 GHz at -30 dBm, LO 0 dBm a side through 50 ohm and 2 pF, Q lagging I by 90 deg.
* Figures at each step: qp_<step>_deg (Q phase - I phase - 90 deg at 100 MHz IF) and qg_<step>_db
* (Q gain over I gain). Steps: s0 nominal; sm30, sm15, sp15, sp30 the sum -30 % to +30 %;
* dm15, dp15 the split -15 % and +15 % (the EP pair against the EN pair).
.include cells/dewmix_gm.sp
.include cells/dewmix_quad.sp

.param arf={sqrt(8*50*1e-3*10**(-30/10))}
.param alo={sqrt(8*50*1e-3)}
.param inom=0.99m
.param dsum=0 dsplit=0

VCC vcc 0 {vdd}
BVBQ vbq 0 V = 2.64 + 0.25*(vdd-3.135) - 0.001*(temper-27)
IBI vcc ibi 100u
IBQ vcc ibq 100u

VRF srf 0 dc 0 sin(0 {arf} 30.1e9 0 0 0)
RRF srf rf 50

VLOIP sip 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} 30e9 0 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} 30e9 {1/(4*30e9)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} 30e9 {1/(4*30e9)} 0 180)
RLOIP sip bip 50
RLOIN sin bin 50
RLOQP sqp bqp 50
RLOQN sqn bqn 50
XCLOIP bip loip cap_cmim w=36.5u l=36.5u
XCLOIN bin loin cap_cmim w=36.5u l=36.5u
XCLOQP bqp loqp cap_cmim w=36.5u l=36.5u
XCLOQN bqn loqn cap_cmim w=36.5u l=36.5u

XGMI vcc 0 rf epi eni ibi dewmix_gm
XGMQ vcc 0 rf epq enq ibq dewmix_gm
XQDI vcc 0 epi eni loip loin vbq oip oin dewmix_quad
XQDQ vcc 0 epq enq loqp loqn vbq oqp oqn dewmix_quad

* pair current steps on the Q quad
IDP epq 0 dc {inom*(dsum + dsplit)}
IDN enq 0 dc {inom*(dsum - dsplit)}
RDP epq 0 1meg
RDN enq 0 1meg

.control
let sums = 0*vector(7)
let splits = 0*vector(7)
let sums[1] = -0.30
let sums[2] = -0.15
let sums[3] = 0.15
let sums[4] = 0.30
let splits[5] = -0.15
let splits[6] = 0.15
let k = 0
foreach step s0 sm30 sm15 sp15 sp30 dm15 dp15
  let step_sum = sums[k]
  let step_split = splits[k]
  alterparam dsum = $&step_sum
  alterparam dsplit = $&step_split
  reset
  tran 1p 13n 2.9n 1p
  linearize v(oip) v(oin) v(oqp) v(oqn)
  * single-bin DFT at 100 MHz over 3 to 13 ns (one IF period)
  let win = time ge 3n
  let arg = 2*pi*100e6*time
  let vdi = v(oip) - v(oin)
  let vdq = v(oqp) - v(oqn)
  let zi = mean(win*vdi*cos(arg)) - j(mean(win*vdi*sin(arg)))
  let zq = mean(win*vdq*cos(arg)) - j(mean(win*vdq*sin(arg)))
  let ratio = zq/zi
  let qp_{$step}_deg = ph(ratio)*180/pi - 90
  let qg_{$step}_db = 20*log10(mag(ratio))
  print qp_{$step}_deg qg_{$step}_db
  destroy all
  let k = k + 1
end
.endc
.end
