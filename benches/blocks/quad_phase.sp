* dewmix_quad phase bench: a channel's conversion phase against its quad current
*
* The real transconductors, I and Q, share the RF pin and drive the real quads, loaded by their
* rsil loads alone. Stand-ins: 100 uA from VCC for each bias line (dewmix_bias) and VBQ on the bias
* line for the corner. With hold = 0 the lines go straight to the IB pins, as in the first drawn
* core, so the steps below show the quad's own sensitivity; with hold = 1 they go through the sum
* loop (dewmix_sumloop) as in dewmix, whose sense resistors are on the quad outputs either way.
* Bench current sinks (1 MOhm across each) on the Q quad's emitter pairs move its pair currents
* while both transconductors stay at their own operating point: the sum of the two pairs by dsum,
* the split between them by dsplit (fractions of the nominal pair current). Step ib puts dib
* (-5 uA unless set) into the Q transconductor's IB pin, the kind of error that a VBE mismatch
* between its stack and replica makes (-8 % of its sum with hold = 0, tt).
* RF flo + 100 MHz at -30 dBm, LO flo (30 GHz unless set) at plo_dbm (0 dBm unless set) a side
* through 50 ohm and 2 pF, Q lagging I by 90 deg.
* Figures at each step: qp_<step>_deg (Q phase - I phase - 90 deg at 100 MHz IF) and qg_<step>_db
* (Q gain over I gain). Steps: s0 nominal; sm30, sm15, sp15, sp30 the sum -30 % to +30 %;
* dm15, dp15 the split -15 % and +15 % (the EP pair against the EN pair); ib as above.
* qp_ib_step_deg = |qp_ib_deg - qp_s0_deg|. With guard = 1 only s0 and ib run (the CI row).
.include cells/dewmix_gm.sp
.include cells/dewmix_quad.sp
.include cells/dewmix_sumloop.sp

.param flo=30e9
.param plo_dbm=0
.param hold=0
.param dib=-5u
.param guard=0
.param arf={sqrt(8*50*1e-3*10**(-30/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}
.param inom=0.99m
.param dsum=0 dsplit=0 ibstep=0
.csparam guard={guard}
.csparam dib={dib}

VCC vcc 0 {vdd}
BVBQ vbq 0 V = 2.64 + 0.25*(vdd-3.135) - 0.001*(temper-27)
IBI vcc ibi {100u*(1-hold)}
IBQ vcc ibq {100u*(1-hold)}
ILI vcc bli {100u*hold}
ILQ vcc blq {100u*hold}
XSUM vcc 0 oip oin oqp oqn bli blq ibi ibq dewmix_sumloop
IDIB 0 ibq dc {ibstep}

VRF srf 0 dc 0 sin(0 {arf} {flo+100e6} 0 0 0)
RRF srf rf 50

VLOIP sip 0 dc 0 sin(0 {alo} {flo} 0 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} {flo} 0 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} {flo} {1/(4*flo)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} {flo} {1/(4*flo)} 0 180)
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
let sums = 0*vector(8)
let splits = 0*vector(8)
let ibs = 0*vector(8)
let sums[1] = -0.30
let sums[2] = -0.15
let sums[3] = 0.15
let sums[4] = 0.30
let splits[5] = -0.15
let splits[6] = 0.15
let ibs[7] = dib
let k = 0
foreach step s0 sm30 sm15 sp15 sp30 dm15 dp15 ib
  if (guard eq 0) or (k eq 0) or (k eq 7)
    let step_sum = sums[k]
    let step_split = splits[k]
    let step_ib = ibs[k]
    alterparam dsum = $&step_sum
    alterparam dsplit = $&step_split
    alterparam ibstep = $&step_ib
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
    let qp_now = ph(ratio)*180/pi - 90
    let qp_{$step}_deg = qp_now
    let qg_{$step}_db = 20*log10(mag(ratio))
    print qp_{$step}_deg qg_{$step}_db
    if k eq 0
      set qp_s0 = $&qp_now
    end
    if k eq 7
      set qp_ib = $&qp_now
    end
    destroy all
  end
  let k = k + 1
end
let qp_ib_step_deg = abs($qp_ib - $qp_s0)
print qp_ib_step_deg
.endc
.end
