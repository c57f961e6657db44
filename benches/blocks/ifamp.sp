dewmix_ifamp block bench: the IF amplifier in place, quad loads at its inputs, buffer and load at its outputs
* Instance X1 sits as in dewmix: its inputs carry the quad's two 340 ohm rsil loads from VCC
* and ~30 fF a side (the quad's output capacitance) with the quad's Norton current
* (1 mA DC a side, AC differential i_d = i_P - i_N = 1 A); FB is wired to OUT.
* Instance X2 is the same amplifier with the quad removed: a differential current is
* driven into its input pins, all of which flows through the coupling capacitors into the
* input nodes; it gives the closed-loop transimpedance and the input impedance per side.
* IT of each amplifier and IB of each buffer are fed 100 uA from VCC, a stand-in for dewmix_bias.
* Figures follow the plan's conventions: v_d / i_d, i_d = i_P - i_N.
.include cells/dewmix_ifamp.sp
.include cells/dewmix_buf.sp

VDD vdd 0 {vdd}
* the amplifier's own supply current is sensed apart from the quad stand-in and the buffer
VS1 vdd vc1 0
VS2 vdd vc2 0

* ---- X1: in place
XRLP vdd qp 0 rsil w=2u l=96.9u b=0 m=1
XRLN vdd qn 0 rsil w=2u l=96.9u b=0 m=1
CQP qp 0 30f
CQN qn 0 30f
IQPDC qp 0 1m
IQNDC qn 0 1m
IQPAC 0 qp dc 0 ac 0.5
IQNAC qn 0 dc 0 ac 0.5
X1 vc1 0 qp qn o1p o1n o1p o1n it1 dewmix_ifamp
IIT1 vdd it1 100u
* wire loads the top level puts on the nets to the buffer
XCW1P o1p 0 cparasitic c=10f
XCW1N o1n 0 cparasitic c=10f
XB1 vdd 0 o1p o1n b1p b1n ib1 dewmix_buf
IIB1 vdd ib1 100u
RL1 b1p b1n 1k
CL1 b1p b1n 200f

* ---- X2: current driven into the input pins, nothing else on them
IXP 0 p2 dc 0 ac 0.5
IXN n2 0 dc 0 ac 0.5
RXP p2 0 1e12
RXN n2 0 1e12
X2 vc2 0 p2 n2 o2p o2n o2p o2n it2 dewmix_ifamp
IIT2 vdd it2 100u
XCW2P o2p 0 cparasitic c=10f
XCW2N o2n 0 cparasitic c=10f
XB2 vdd 0 o2p o2n b2p b2n ib2 dewmix_buf
IIB2 vdd ib2 100u
RL2 b2p b2n 1k
CL2 b2p b2n 200f

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(x2.xp) v(x2.xn) i(vs1) v(it1)
+ v(x1.xp) v(x1.c1) v(x1.b2p) v(x1.tail) v(x1.c2p) v(x1.vcas) v(x1.bb) v(x1.hc)
+ v(x1.et1) v(x1.er) v(x1.rc) v(x1.hd) v(vc1)
op
* DC operating point of X1 (P side; N is its mirror image)
let ifamp_out_dc_v = v(o1p)
let ifamp_i_ma = (i(vs1) + 100e-6) * 1e3
* collector-emitter and collector-base voltages of every HBT in X1 (P side; the diode QHD
* has VCB = 0 and VCE = VBE)
let vce_q1 = v(x1.c1) - v(x1.b2p)
let vce_q2 = v(x1.c2p) - v(x1.tail)
let vce_q3 = v(o1p) - v(x1.c2p)
let vce_qt = v(x1.tail) - v(x1.et1)
let vce_qr = v(x1.rc) - v(x1.er)
let vce_qh = v(x1.hc) - v(x1.bb)
let vce_qhd = v(vc1) - v(x1.hd)
let vcb_q1 = v(x1.c1) - v(x1.xp)
let vcb_q2 = v(x1.c2p) - v(x1.b2p)
let vcb_q3 = v(o1p) - v(x1.vcas)
let vcb_qt = v(x1.tail) - v(x1.bb)
let vcb_qh = v(x1.hc) - v(it1)
let vcb_qr = v(x1.rc) - v(x1.bb)
let vce = vector(7)
let vce[0] = vce_q1
let vce[1] = vce_q2
let vce[2] = vce_q3
let vce[3] = vce_qt
let vce[4] = vce_qr
let vce[5] = vce_qh
let vce[6] = vce_qhd
let vcb = vector(6)
let vcb[0] = vcb_q1
let vcb[1] = vcb_q2
let vcb[2] = vcb_q3
let vcb[3] = vcb_qt
let vcb[4] = vcb_qh
let vcb[5] = vcb_qr
let ifamp_vce_max_v = maximum(vce)
let ifamp_vcb_min_v = minimum(vcb)
let ifamp_it_v = v(it1)
let ifamp_vin_dc_v = v(x1.xp)
let ifamp_tail_v = v(x1.tail)
print vce_q1 vce_q2 vce_q3 vce_qt vce_qr vce_qh vce_qhd
print vcb_q1 vcb_q2 vcb_q3 vcb_qt vcb_qh vcb_qr
print ifamp_out_dc_v ifamp_i_ma ifamp_vce_max_v ifamp_vcb_min_v ifamp_it_v ifamp_vin_dc_v ifamp_tail_v

* zt: v_d at the amplifier outputs over the quad's Norton i_d (the share against R_L inside);
* rf: the same with all of i_d driven through the coupling capacitors (X2);
* zin: v_d / i_d at X2's input nodes behind the capacitors, = Z_diff / 2, i.e. per side;
* droop: gain at 100 MHz over gain at 1.5 GHz (positive = less gain at 1.5 GHz);
* f_low / f_high: -3 dB against the largest zt between 100 MHz and 1 GHz.
ac dec 50 1e6 20e9
let zt = abs(v(o1p) - v(o1n))
let rf2 = abs(v(o2p) - v(o2n))
let zin = abs(v(x2.xp) - v(x2.xn))
meas ac ifamp_zt_100m_ohm find zt at=100e6
meas ac ifamp_zt_1g5_ohm find zt at=1.5e9
meas ac ifamp_rf_ohm find rf2 at=100e6
meas ac ifamp_zin_100m_ohm find zin at=100e6
meas ac ifamp_zin_1g5_ohm find zin at=1.5e9
meas ac zt_mid max zt from=100e6 to=1e9
let ztn = zt / zt_mid
meas ac f_low when ztn=0.7071 cross=1
let ifamp_f_low_mhz = f_low / 1e6
let ifamp_droop_db = 20*log10(ifamp_zt_100m_ohm / ifamp_zt_1g5_ohm)
meas ac f_hi when ztn=0.7071 fall=last
meas ac zt_pk max zt from=100e6 to=20e9
let ifamp_peak_db = 20*log10(zt_pk / ifamp_zt_100m_ohm)
let ifamp_f_high_ghz = f_hi / 1e9
print ifamp_zt_100m_ohm ifamp_zt_1g5_ohm ifamp_droop_db ifamp_rf_ohm
print ifamp_zin_100m_ohm ifamp_zin_1g5_ohm ifamp_f_low_mhz ifamp_f_high_ghz ifamp_peak_db
.endc
.end
