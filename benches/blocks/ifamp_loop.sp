dewmix_ifamp loop bench: loop gain of the shunt-shunt loop, broken between OUT and FB, differential and common mode
* The amplifier sits in place: the quad's 340 ohm rsil loads and ~30 fF a side at its inputs,
* dewmix_buf and the 1 kOhm || 200 fF load at its outputs. The loop is broken at the wire
* from OUT to FB by Middlebrook's double injection, which keeps DC closed and both sides
* loaded as in the closed loop:
*   voltage run: VZ in series, FB = OUT + vz:           T_v = -v(OUT) / v(FB)
*   current run: IZ into OUT (VZ = 0), i_x into FB,
*                i_y = i_z - i_x into the amplifier's output:  T_i = i_y / i_x
*   T = (T_v T_i - 1) / (T_v + T_i + 2)
* (checked against a transconductor loop whose return ratio is known in closed form).
* Differential mode drives the P and N probes in antiphase, common mode in phase; by
* symmetry the P side's quantities give the loop gain of that mode.
* IT and IB are fed 100 uA from VCC, a stand-in for dewmix_bias.
.include cells/dewmix_ifamp.sp
.include cells/dewmix_buf.sp

VDD vdd 0 {vdd}
XRLP vdd qp 0 rsil w=2u l=96.9u b=0 m=1
XRLN vdd qn 0 rsil w=2u l=96.9u b=0 m=1
CQP qp 0 30f
CQN qn 0 30f
IQPDC qp 0 1m
IQNDC qn 0 1m
X1 vdd 0 qp qn op on fp fn it dewmix_ifamp
IIT vdd it 100u
XCWP op 0 cparasitic c=10f
XCWN on 0 cparasitic c=10f
XB1 vdd 0 op on bp bn ib dewmix_buf
IIB vdd ib 100u
RL bp bn 1k
CL bp bn 200f

* probes (bench only)
VZP fp op dc 0 ac 1
VZN fn on dc 0 ac 1 180
IZP 0 op dc 0 ac 0
IZN 0 on dc 0 ac 0 180

.control
save v(op) v(fp) i(vzp)
* ---- differential mode
ac dec 100 1e6 200e9
let tv_dm = -v(op)/v(fp)
alter @vzp[acmag]=0
alter @vzn[acmag]=0
alter @izp[acmag]=1
alter @izn[acmag]=1
ac dec 100 1e6 200e9
let ix = -i(vzp)
let iy = 1 - ix
let ti = iy/ix
let tv = ac1.tv_dm
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ifamp_t0_dm find tmag at=100e6
meas ac fu_dm when tmag=1 fall=last
meas ac ph_dm find tph at=fu_dm
let ifamp_t0_dm_db = 20*log10(ifamp_t0_dm)
let ifamp_fu_dm_ghz = fu_dm/1e9
let ifamp_pm_dm_deg = 180 + ph_dm
meas ac f180_dm when tph=-180 cross=1
meas ac t180_dm find tmag at=f180_dm
let ifamp_gm_dm_db = -20*log10(t180_dm)
print ifamp_t0_dm_db ifamp_fu_dm_ghz ifamp_pm_dm_deg ifamp_gm_dm_db
* ---- common mode
alter @vzn[acphase]=0
alter @izn[acphase]=0
alter @vzp[acmag]=1
alter @vzn[acmag]=1
alter @izp[acmag]=0
alter @izn[acmag]=0
ac dec 100 1e6 200e9
let tv_cm = -v(op)/v(fp)
alter @vzp[acmag]=0
alter @vzn[acmag]=0
alter @izp[acmag]=1
alter @izn[acmag]=1
ac dec 100 1e6 200e9
let ix = -i(vzp)
let iy = 1 - ix
let ti = iy/ix
let tv = ac3.tv_cm
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ifamp_t0_cm find tmag at=100e6
meas ac tmax_cm max tmag
let ifamp_t0_cm_db = 20*log10(ifamp_t0_cm)
let ifamp_tmax_cm_db = 20*log10(tmax_cm)
* A common-mode loop gain that never reaches 1 has no crossover: the margin is then
* reported as 180 deg, with the unity-gain frequency 0 and the gain margin printed.
if tmax_cm < 1
  let ifamp_fu_cm_ghz = 0
  let ifamp_pm_cm_deg = 180
else
  meas ac fu_cm when tmag=1 fall=last
  meas ac ph_cm find tph at=fu_cm
  let ifamp_fu_cm_ghz = fu_cm/1e9
  let ifamp_pm_cm_deg = 180 + ph_cm
end
let ifamp_gm_cm_db = -ifamp_tmax_cm_db
print ifamp_t0_cm_db ifamp_tmax_cm_db ifamp_fu_cm_ghz ifamp_pm_cm_deg ifamp_gm_cm_db
.endc
.end
