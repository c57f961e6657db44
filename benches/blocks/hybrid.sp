dewmix_hybrid block bench: quadrature, balance, loss, S11 and isolation, 20 to 45 GHz
* Copy G: the coupler into two dewmix_gm as drawn, each on its own pin (TI, TQ), with the bias
* and quad stand-ins of the gm block bench. Copy R: a second coupler into 100 ohm resistors.
* Each copy is fed by its own 50 ohm source. Figures at 30.1 GHz and the worst over 26-40 GHz:
* TQ against TI less 90 deg, TQ over TI in dB, excess loss (the power into both loads against
* the source's available power), S11 at RF and isolation (RF to ISO).
* The runner adds the corner libraries, .temp and .param vdd after the title line.
.include cells/dewmix_hybrid.sp
.include cells/dewmix_gm.sp

Vcc vcc 0 {vdd}

* --- copy G: into the transconductors ------------------------------------------------------
Vrfg srcg 0 dc 0 ac 1
Rsg srcg rfg 50
Xhg rfg tig tqg 0 dewmix_hybrid
* ammeters: the current into each transconductor's pin
Vmi tig pini 0
Vmq tqg pinq 0
Xgmi vcc 0 pini opi oni bi dewmix_gm
Xgmq vcc 0 pinq opq onq bq dewmix_gm
Ibi vcc bi 100u
Ibq vcc bq 100u

* quad stand-ins, LO off: two npn13G2 in common base on each output, bases at VBQ
Bvbq vbq 0 V = 2.64 + 0.25*({vdd}-3.135) - 0.001*(temper-27)
.subckt quadload VCC E LOP LON
XQa ca LOP E 0 npn13G2 Nx=1
XQb cb LON E 0 npn13G2 Nx=1
XRa VCC ca 0 rsil w=2u l=97u b=0 m=1
XRb VCC cb 0 rsil w=2u l=97u b=0 m=1
.ends
Xlopi vcc opi vbq vbq quadload
Xloni vcc oni vbq vbq quadload
Xlopq vcc opq vbq vbq quadload
Xlonq vcc onq vbq vbq quadload

* the run's temperature, for the loops' resistance
Btnow tnow 0 V = temper

* --- copy R: into 100 ohm -----------------------------------------------------------------
Vrfr srcr 0 dc 0 ac 1
Rsr srcr rfr 50
Xhr rfr tir tqr 0 dewmix_hybrid
Rli tir 0 100
Rlq tqr 0 100

* operating point near the answer, and each HBT's self-heating node at zero rise
.nodeset v(bi)=1.7 v(bq)=1.7 v(xgmi.x)=0.85 v(xgmq.x)=0.85 v(xgmi.y)=0.85 v(xgmq.y)=0.85
+ v(opi)=1.85 v(oni)=1.85 v(opq)=1.85 v(onq)=1.85
+ v(xgmi.mr)=0.82 v(xgmq.mr)=0.82
+ v(xgmi.xq1.t)=0 v(xgmi.xq2.t)=0 v(xgmi.xq3.t)=0 v(xgmi.xq4.t)=0 v(xgmi.xqr1.t)=0
+ v(xgmi.xqr3.t)=0 v(xgmq.xq1.t)=0 v(xgmq.xq2.t)=0 v(xgmq.xq3.t)=0 v(xgmq.xq4.t)=0
+ v(xgmq.xqr1.t)=0 v(xgmq.xqr3.t)=0 v(xlopi.xqa.t)=0 v(xlopi.xqb.t)=0 v(xloni.xqa.t)=0
+ v(xloni.xqb.t)=0 v(xlopq.xqa.t)=0 v(xlopq.xqb.t)=0 v(xlonq.xqa.t)=0 v(xlonq.xqb.t)=0

.control
save v(tnow) v(srcg) v(rfg) v(tig) v(tqg) i(vmi) i(vmq) v(xhg.iso)
+ v(srcr) v(rfr) v(tir) v(tqr) v(xhr.iso)

* the model's elements at this run's temperature: L, k, and R as the resistor carries it
op
let hyb_l_pair_ph = 1e12*@l.xhr.xpair.la[inductance]
* the coupling element reports its mutual inductance
let hyb_m_pair_ph = 1e12*@k.xhr.xpair.kab[coefficient]
let hyb_k_pair = hyb_m_pair_ph/hyb_l_pair_ph
let hyb_l_tail_ph = 1e12*@l.xhr.xtaili.l1[inductance]
let dt = v(tnow) - 27
let hyb_r_tm2_ohm = @r.xhr.xpair.ra[resistance]*(1 + @r.xhr.xpair.ra[tc1]*dt + @r.xhr.xpair.ra[tc2]*dt*dt)
let hyb_r_tm1_ohm = @r.xhr.xpair.rb[resistance]*(1 + @r.xhr.xpair.rb[tc1]*dt + @r.xhr.xpair.rb[tc2]*dt*dt)
let hyb_r_tail_ohm = @r.xhr.xtaili.r1[resistance]*(1 + @r.xhr.xtaili.r1[tc1]*dt + @r.xhr.xtaili.r1[tc2]*dt*dt)
let hyb_q_tm2 = 2*pi*30.1e9*1e-12*hyb_l_pair_ph/hyb_r_tm2_ohm
let hyb_q_tm1 = 2*pi*30.1e9*1e-12*hyb_l_pair_ph/hyb_r_tm1_ohm
let hyb_q_tail = 2*pi*30.1e9*1e-12*hyb_l_tail_ph/hyb_r_tail_ohm
print hyb_l_pair_ph hyb_m_pair_ph hyb_k_pair hyb_l_tail_ph
print hyb_r_tm2_ohm hyb_r_tm1_ohm hyb_r_tail_ohm hyb_q_tm2 hyb_q_tm1 hyb_q_tail

* 0.1 GHz steps, 30.1 GHz among them
ac lin 251 20e9 45e9
let band = (real(frequency) gt 25.99e9) * (real(frequency) lt 40.01e9)
let pavail = 1/(8*50)

* copy G
let phg = 180/pi*cph(v(tqg)/v(tig)) - 90
let balg = db(v(tqg)/v(tig))
let pg = 0.5*real(v(tig)*conj(i(vmi))) + 0.5*real(v(tqg)*conj(i(vmq)))
let lossg = -10*log10(pg/pavail)
let zg = v(rfg)/((v(srcg) - v(rfg))/50)
let s11g = db((zg - 50)/(zg + 50))
let isog = -db(2*v(xhg.iso))
meas ac hyb_gm_phase_err_deg find phg at=30.1e9
meas ac hyb_gm_balance_db find balg at=30.1e9
meas ac hyb_gm_loss_db find lossg at=30.1e9
meas ac hyb_gm_s11_db find s11g at=30.1e9
meas ac hyb_gm_iso_db find isog at=30.1e9
let hyb_gm_phase_err_worst_deg = vecmax(band*abs(phg))
let hyb_gm_balance_worst_db = vecmax(band*abs(balg))
let hyb_gm_loss_worst_db = vecmax(band*lossg)
let hyb_gm_s11_worst_db = vecmax(band*s11g + (1 - band)*(-300))
let hyb_gm_iso_worst_db = vecmin(band*isog + (1 - band)*300)
print hyb_gm_phase_err_deg hyb_gm_balance_db hyb_gm_loss_db hyb_gm_s11_db hyb_gm_iso_db
print hyb_gm_phase_err_worst_deg hyb_gm_balance_worst_db hyb_gm_loss_worst_db
print hyb_gm_s11_worst_db hyb_gm_iso_worst_db

* copy R
let phr = 180/pi*cph(v(tqr)/v(tir)) - 90
let balr = db(v(tqr)/v(tir))
let pr = (mag(v(tir))^2 + mag(v(tqr))^2)/(2*100)
let lossr = -10*log10(pr/pavail)
let zr = v(rfr)/((v(srcr) - v(rfr))/50)
let s11r = db((zr - 50)/(zr + 50))
let isor = -db(2*v(xhr.iso))
meas ac hyb_r_phase_err_deg find phr at=30.1e9
meas ac hyb_r_balance_db find balr at=30.1e9
meas ac hyb_r_loss_db find lossr at=30.1e9
meas ac hyb_r_s11_db find s11r at=30.1e9
meas ac hyb_r_iso_db find isor at=30.1e9
let hyb_r_phase_err_worst_deg = vecmax(band*abs(phr))
let hyb_r_balance_worst_db = vecmax(band*abs(balr))
let hyb_r_loss_worst_db = vecmax(band*lossr)
let hyb_r_s11_worst_db = vecmax(band*s11r + (1 - band)*(-300))
let hyb_r_iso_worst_db = vecmin(band*isor + (1 - band)*300)
print hyb_r_phase_err_deg hyb_r_balance_db hyb_r_loss_db hyb_r_s11_db hyb_r_iso_db
print hyb_r_phase_err_worst_deg hyb_r_balance_worst_db hyb_r_loss_worst_db
print hyb_r_s11_worst_db hyb_r_iso_worst_db
.endc
.end
