* dewmix loop: loop gain of each IF amplifier's shunt-shunt loop, in place, broken between OUT and FB
*
* Each channel is built from the cells as in dewmix (bias, core, IF channel, load), but with the
* amplifier's feedback ports left for the probe. The loop is broken at the wire from the
* amplifier output A to its FB port by Middlebrook's double injection, which keeps DC closed and
* both sides loaded as in the closed loop:
*   voltage run: VZ in series, FB = A + vz:                      T_v = -v(A) / v(FB)
*   current run: IZ into A (VZ = 0), i_x flows on into FB,
*                i_y = i_z - i_x into the amplifier's output:   T_i = i_y / i_x
*   T = (T_v T_i - 1) / (T_v + T_i + 2)
* Differential mode drives the P and N probes in antiphase, common mode in phase. Both
* channels are probed at once, with the same drive: they share only the bias and the RF pin.
* A common-mode loop gain that never reaches 1 has no crossover; its margin is printed as
* 180 deg with its gain margin beside it. pm_deg: the least of the four margins.
* The VBQ regulator's loop is broken the same way between VBQ and the bias block's sense port VS,
* with both quads (their 2 pF decoupling, LO attenuators and switch bases) and VBQ's wire as load:
* vbq_pm_deg, vbq_fu_mhz (crossover) and vbq_gm_db (gain margin, taken at the first frequency above
* the crossover where the phase has turned 180 deg, or at 20 GHz if it never does) and vbq_t0
* (the loop gain at 1 kHz).
* The sum loop (dewmix_sumloop) is broken the same way at both of its outputs, between the loop and
* the transconductors' bias pins, driven in antiphase (the loop acts on I against Q only):
* sum_pm_deg, sum_fu_mhz, sum_gm_db and sum_t0 (the loop gain at 1 kHz), as for VBQ.
* The other bias lines' estimated wire loads are left out here (they carry no loop signal).
.include cells/dewmix_core.sp
.include cells/dewmix_ifch.sp
.include cells/dewmix_bias.sp
.include cells/dewmix_sumloop.sp
.param alo={sqrt(8*50*1e-3)}

VCC vcc 0 {vdd}
IREF vcc iref 100u
RRF rf 0 50
* LO sources at rest (AC analysis): 50 ohm a side and the 2 pF DC blocks, as in conv
RLOIP loip_s 0 50
RLOIN loin_s 0 50
RLOQP loqp_s 0 50
RLOQN loqn_s 0 50
XCLOIP loip_s loip cap_cmim w=36.5u l=36.5u
XCLOIN loin_s loin cap_cmim w=36.5u l=36.5u
XCLOQP loqp_s loqp cap_cmim w=36.5u l=36.5u
XCLOQN loqn_s loqn cap_cmim w=36.5u l=36.5u

XBIAS vcc 0 iref vbq vs bgi bgq iifi iifq ibufi ibufq dewmix_bias
XCWVBQ vbq 0 cparasitic c=20f
XCORE vcc 0 rf loip loin loqp loqn vbq igmi igmq oip oin oqp oqn dewmix_core
XCHI vcc 0 oip oin fip fin aip ain ifip ifin iifi ibufi dewmix_ifch
XCHQ vcc 0 oqp oqn fqp fqn aqp aqn ifqp ifqn iifq ibufq dewmix_ifch
XSUM vcc 0 oip oin oqp oqn bgi bgq gil gql dewmix_sumloop
XCWGI igmi 0 cparasitic c=15f
XCWGQ igmq 0 cparasitic c=15f
RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

* probes (bench only): I channel
VZIP fip aip dc 0 ac 1
VZIN fin ain dc 0 ac 1 180
IZIP 0 aip dc 0 ac 0
IZIN 0 ain dc 0 ac 0 180
* probes: Q channel
VZQP fqp aqp dc 0 ac 1
VZQN fqn aqn dc 0 ac 1 180
IZQP 0 aqp dc 0 ac 0
IZQN 0 aqn dc 0 ac 0 180
* probes: VBQ regulator, VS = VBQ + vz
VZB vs vbq dc 0 ac 0
IZB 0 vbq dc 0 ac 0
* probes: sum loop, bias pin = loop output + vz, I and Q in antiphase
VZGI igmi gil dc 0 ac 0
IZGI 0 gil dc 0 ac 0
VZGQ igmq gql dc 0 ac 0 180
IZGQ 0 gql dc 0 ac 0 180

.control
save v(aip) v(fip) i(vzip) v(aqp) v(fqp) i(vzqp)
* ---------------- differential mode
ac dec 50 1e6 200e9
let tvi = -v(aip)/v(fip)
let tvq = -v(aqp)/v(fqp)
alter @vzip[acmag]=0
alter @vzin[acmag]=0
alter @vzqp[acmag]=0
alter @vzqn[acmag]=0
alter @izip[acmag]=1
alter @izin[acmag]=1
alter @izqp[acmag]=1
alter @izqn[acmag]=1
ac dec 50 1e6 200e9
let tii = (1 + i(vzip))/(-i(vzip))
let tiq = (1 + i(vzqp))/(-i(vzqp))
let tvi2 = ac1.tvi
let tvq2 = ac1.tvq
let ti_dm = (tvi2*tii - 1)/(tvi2 + tii + 2)
let tq_dm = (tvq2*tiq - 1)/(tvq2 + tiq + 2)
let mi = abs(ti_dm)
let pi_ = 180/pi*cph(ti_dm)
let mq = abs(tq_dm)
let pq_ = 180/pi*cph(tq_dm)
meas ac t0_i_dm find mi at=100e6
meas ac t0_q_dm find mq at=100e6
meas ac fu_i_dm when mi=1 fall=last
meas ac fu_q_dm when mq=1 fall=last
meas ac ph_i_dm find pi_ at=fu_i_dm
meas ac ph_q_dm find pq_ at=fu_q_dm
let pm_i_dm_deg = 180 + ph_i_dm
let pm_q_dm_deg = 180 + ph_q_dm
let fu_i_dm_ghz = fu_i_dm/1e9
let fu_q_dm_ghz = fu_q_dm/1e9
print pm_i_dm_deg pm_q_dm_deg fu_i_dm_ghz fu_q_dm_ghz t0_i_dm t0_q_dm
* keep the margins across the plots that the next runs open
set pm1 = $&pm_i_dm_deg
set pm2 = $&pm_q_dm_deg
* ---------------- common mode
alter @vzin[acphase]=0
alter @izin[acphase]=0
alter @vzqn[acphase]=0
alter @izqn[acphase]=0
alter @izip[acmag]=0
alter @izin[acmag]=0
alter @izqp[acmag]=0
alter @izqn[acmag]=0
alter @vzip[acmag]=1
alter @vzin[acmag]=1
alter @vzqp[acmag]=1
alter @vzqn[acmag]=1
ac dec 50 1e6 200e9
let tvi = -v(aip)/v(fip)
let tvq = -v(aqp)/v(fqp)
alter @vzip[acmag]=0
alter @vzin[acmag]=0
alter @vzqp[acmag]=0
alter @vzqn[acmag]=0
alter @izip[acmag]=1
alter @izin[acmag]=1
alter @izqp[acmag]=1
alter @izqn[acmag]=1
ac dec 50 1e6 200e9
let tii = (1 + i(vzip))/(-i(vzip))
let tiq = (1 + i(vzqp))/(-i(vzqp))
let tvi2 = ac3.tvi
let tvq2 = ac3.tvq
let ti_cm = (tvi2*tii - 1)/(tvi2 + tii + 2)
let tq_cm = (tvq2*tiq - 1)/(tvq2 + tiq + 2)
let mi = abs(ti_cm)
let pi_ = 180/pi*cph(ti_cm)
let mq = abs(tq_cm)
let pq_ = 180/pi*cph(tq_cm)
meas ac tmax_i_cm max mi
meas ac tmax_q_cm max mq
let gm_i_cm_db = -20*log10(tmax_i_cm)
let gm_q_cm_db = -20*log10(tmax_q_cm)
if tmax_i_cm < 1
  let pm_i_cm_deg = 180
else
  meas ac fu_i_cm when mi=1 fall=last
  meas ac ph_i_cm find pi_ at=fu_i_cm
  let pm_i_cm_deg = 180 + ph_i_cm
end
if tmax_q_cm < 1
  let pm_q_cm_deg = 180
else
  meas ac fu_q_cm when mq=1 fall=last
  meas ac ph_q_cm find pq_ at=fu_q_cm
  let pm_q_cm_deg = 180 + ph_q_cm
end
print pm_i_cm_deg pm_q_cm_deg gm_i_cm_db gm_q_cm_db
set pm3 = $&pm_i_cm_deg
set pm4 = $&pm_q_cm_deg
let pm_deg = $pm1
foreach m $pm2 $pm3 $pm4
  if $m < pm_deg
    let pm_deg = $m
  end
end
print pm_deg
* ---------------- VBQ regulator
alter @vzip[acmag]=0
alter @vzin[acmag]=0
alter @vzqp[acmag]=0
alter @vzqn[acmag]=0
alter @vzb[acmag]=1
save v(vbq) v(vs) i(vzb)
ac dec 50 1e3 20e9
let tvb = -v(vbq)/v(vs)
alter @vzb[acmag]=0
alter @izb[acmag]=1
ac dec 50 1e3 20e9
let tib = (1 + i(vzb))/(-i(vzb))
let tvb2 = ac5.tvb
let tb = (tvb2*tib - 1)/(tvb2 + tib + 2)
let mb = abs(tb)
let pb = 180/pi*cph(tb)
let fb = real(frequency)
meas ac vbq_t0 find mb at=1e3
meas ac vbq_fu when mb=1 fall=last
meas ac vbq_ph find pb at=vbq_fu
let vbq_pm_deg = 180 + vbq_ph
let vbq_fu_mhz = vbq_fu/1e6
* gain margin: |T| where the phase first passes -180 deg above the crossover
let past = (fb gt vbq_fu)*(pb le -180)
let k = 0
let kend = length(fb) - 1
while k < kend
  if past[k] > 0
    break
  end
  let k = k + 1
end
let vbq_gm_db = -20*log10(mb[k])
let vbq_f180_ghz = fb[k]/1e9
print vbq_pm_deg vbq_fu_mhz vbq_gm_db vbq_f180_ghz vbq_t0
* ---------------- sum loop
alter @izb[acmag]=0
alter @vzgi[acmag]=1
alter @vzgq[acmag]=1
save v(gil) v(igmi) i(vzgi)
ac dec 50 1e3 20e9
let tvs = -v(gil)/v(igmi)
alter @vzgi[acmag]=0
alter @vzgq[acmag]=0
alter @izgi[acmag]=1
alter @izgq[acmag]=1
ac dec 50 1e3 20e9
let tis = (1 + i(vzgi))/(-i(vzgi))
let tvs2 = ac7.tvs
let ts = (tvs2*tis - 1)/(tvs2 + tis + 2)
let ms = abs(ts)
let ps = 180/pi*cph(ts)
let fs = real(frequency)
meas ac sum_t0 find ms at=1e3
meas ac sum_fu when ms=1 fall=last
meas ac sum_ph find ps at=sum_fu
let sum_pm_deg = 180 + sum_ph
let sum_fu_mhz = sum_fu/1e6
let past = (fs gt sum_fu)*(ps le -180)
let k = 0
let kend = length(fs) - 1
while k < kend
  if past[k] > 0
    break
  end
  let k = k + 1
end
let sum_gm_db = -20*log10(ms[k])
let sum_f180_ghz = fs[k]/1e9
print sum_pm_deg sum_fu_mhz sum_gm_db sum_f180_ghz sum_t0
.endc
.end
