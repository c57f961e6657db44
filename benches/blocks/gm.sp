dewmix_gm block bench: Z_in, i_d/V_pin, S11, capacitances, currents, headroom and stress
* Two transconductors (I and Q) share the RF pin as on the chip; RF from a 50 ohm source.
* Each IB is fed by 100 uA from VCC: a stand-in for dewmix_bias, which sources it.
* Each output is loaded by a stand-in for the quad: two npn13G2 Nx=1 in common base, emitters
* on the output, bases at VBQ for the corner, collectors to VCC through 340 ohm rsil.
* VBQ = 2.64 + 0.25 (vdd - 3.135) - 0.001 (T - 27) V (the plan, Headroom and stress).
* A third instance, K, on a pin of its own, sees the quad with the LO peak held (below).
* Prints, per transconductor at 30 GHz unless named: Z_in (real, imaginary, magnitude), i_d/V_pin,
* S11 of the I and Q pair on the 50 ohm pin at 26 and 40 GHz (and the worse), the drawn pin-side
* and node capacitance and the net node capacitance from AC, DC currents and the IB pin voltage,
* least VCB and largest VCE of Q1..Q4 at DC and with -10 dBm (LO off; and LO peak for K),
* and i_d/V_pin from the 30 GHz tone at -10 dBm against the AC figure.
* The runner adds the corner libraries, .temp and .param vdd after the title line.
.include cells/dewmix_gm.sp

Vcc vcc 0 {vdd}
* RF: 0.2 V pk open-circuit at 50 ohm is -10 dBm available (0.1 V pk at the matched pin)
Vrf src 0 dc 0 ac 1 sin(0 {arf} 30e9 0 0 0)
.param arf=0
Rs src pin 50

Xgmi vcc 0 pin opi oni bi dewmix_gm
Xgmq vcc 0 pin opq onq bq dewmix_gm
Ibi vcc bi 100u
Ibq vcc bq 100u

* quad stand-ins; the ammeters read the current into each output pin
* LO off: both bases at VBQ (the state that binds Q3's VCB).
* A third transconductor, K, alone on a pin of its own fed through 100 ohm (so that its pin
* swings as the shared pin does), sees the LO peak held, the state that binds Q3's VCE: the
* conducting device's base 0.126 V above VBQ (0 dBm through the quad's 8 dB attenuator). The
* device below, which carries nothing, is left out of its stand-in (an HBT with self-heating at
* zero current sends ngspice into gmin stepping).
Bvbq vbq 0 V = 2.64 + 0.25*({vdd}-3.135) - 0.001*(temper-27)
Bvlop vlop 0 V = v(vbq) + 0.126
.subckt quadload VCC E LOP LON
XQa ca LOP E 0 npn13G2 Nx=1
XQb cb LON E 0 npn13G2 Nx=1
XRa VCC ca 0 rsil w=2u l=97u b=0 m=1
XRb VCC cb 0 rsil w=2u l=97u b=0 m=1
.ends
.subckt quadpeak VCC E LOP
XQa ca LOP E 0 npn13G2 Nx=1
XRa VCC ca 0 rsil w=2u l=97u b=0 m=1
.ends
Vmopi eopi opi 0
Vmoni eoni oni 0
Vmopq eopq opq 0
Vmonq eonq onq 0
Xlopi vcc eopi vbq vbq quadload
Xloni vcc eoni vbq vbq quadload
Xlopq vcc eopq vbq vbq quadload
Xlonq vcc eonq vbq vbq quadload
Vrfk srck 0 dc 0 ac 0 sin(0 {arf} 30e9 0 0 0)
Rsk srck pink 100
Xgmk vcc 0 pink opk onk bk dewmix_gm
Ibk vcc bk 100u
Vmopk eopk opk 0
Vmonk eonk onk 0
Xlopk vcc eopk vlop quadpeak
Xlonk vcc eonk vlop quadpeak
* start the operating point near the answer: terminal voltages, and each HBT's self-heating
* node at zero rise (without them the first Newton step sends a thermal node to NaN when hot
* and ngspice falls back on gmin stepping)
.nodeset v(bi)=1.7 v(bq)=1.7 v(xgmi.x)=0.85 v(xgmq.x)=0.85 v(xgmi.y)=0.85 v(xgmq.y)=0.85
+ v(opi)=1.85 v(oni)=1.85 v(opq)=1.85 v(onq)=1.85 v(eopi)=1.85 v(eoni)=1.85 v(eopq)=1.85 v(eonq)=1.85
+ v(xgmi.mr)=0.82 v(xgmq.mr)=0.82 v(pin)=0
+ v(bk)=1.7 v(xgmk.x)=0.85 v(xgmk.y)=0.85 v(xgmk.mr)=0.82 v(pink)=0
+ v(opk)=2.2 v(onk)=2.2 v(eopk)=2.2 v(eonk)=2.2
+ v(xlopk.ca)={vdd-0.34} v(xlonk.ca)={vdd-0.34}
+ v(xgmi.xq1.t)=0 v(xgmi.xq2.t)=0 v(xgmi.xq3.t)=0 v(xgmi.xq4.t)=0 v(xgmi.xqr1.t)=0
+ v(xgmi.xqr3.t)=0 v(xgmq.xq1.t)=0 v(xgmq.xq2.t)=0 v(xgmq.xq3.t)=0 v(xgmq.xq4.t)=0
+ v(xgmq.xqr1.t)=0 v(xgmq.xqr3.t)=0 v(xlopi.xqa.t)=0 v(xlopi.xqb.t)=0 v(xloni.xqa.t)=0
+ v(xloni.xqb.t)=0 v(xlopq.xqa.t)=0 v(xlopq.xqb.t)=0 v(xlonq.xqa.t)=0 v(xlonq.xqb.t)=0
+ v(xgmk.xq1.t)=0 v(xgmk.xq2.t)=0 v(xgmk.xq3.t)=0 v(xgmk.xq4.t)=0 v(xgmk.xqr1.t)=0
+ v(xgmk.xqr3.t)=0 v(xlopk.xqa.t)=0 v(xlonk.xqa.t)=0

.control
save v(pin) v(src) v(opi) v(oni) v(xgmi.x) v(xgmi.y) v(xgmi.n1) v(bi) v(vbq)
+ i(vmopi) i(vmoni) v(opk) v(onk) v(bk) v(xgmk.x) v(xgmk.y) v(pink)
op
* DC currents into the outputs (collector currents of Q3 and Q4)
let gm_i_q3_ma = 1e3*i(vmopi)
let gm_i_q4_ma = 1e3*i(vmoni)
let gm_v_ib_v = v(bi)
* VCB and VCE at the terminals: Q1 c=b=X; Q2 c=Y b=X; Q3 c=OP b=IB e=X; Q4 c=ON b=IB e=Y
let vcbdc = vector(4)
let vcbdc[0] = 0
let vcbdc[1] = v(xgmi.y) - v(xgmi.x)
let vcbdc[2] = v(opi) - v(bi)
let vcbdc[3] = v(oni) - v(bi)
let vcedc = vector(4)
let vcedc[0] = v(xgmi.x)
let vcedc[1] = v(xgmi.y)
let vcedc[2] = v(opi) - v(xgmi.x)
let vcedc[3] = v(oni) - v(xgmi.y)
let gm_vcb_min_dc_v = vecmin(vcbdc)
let vcbk = vector(2)
let vcbk[0] = v(opk) - v(bk)
let vcbk[1] = v(onk) - v(bk)
let vcek = vector(2)
let vcek[0] = v(opk) - v(xgmk.x)
let vcek[1] = v(onk) - v(xgmk.y)
let vcbkmin = vecmin(vcbk)
let vcekmax = vecmax(vcek)
let gm_vce_max_dc_v = vecmax(vcedc)
* capacitance on the pin side of r in the schematic, per transconductor: the pin-end share of the
* rppd r (its own model: end area a1 x 0.09 fF/um2 + perimeter p1 x 0.025 fF/um). The wiring is
* drawn, so it is in the extracted core (benches core_gm and s11), not here.
let c_r_pin = @n.xgmi.xr.nr1[a1]*1e12*0.09e-15 + @n.xgmi.xr.nr1[p1]*1e6*0.025e-15
let gm_c_pin_ff = 1e15*c_r_pin
print gm_i_q3_ma gm_i_q4_ma gm_v_ib_v gm_vcb_min_dc_v gm_vce_max_dc_v
print gm_c_pin_ff
* carried into the transient's plot
set vcbdc = "$&gm_vcb_min_dc_v"
set vcedc = "$&gm_vce_max_dc_v"
set vcbk = "$&vcbkmin"
set vcek = "$&vcekmax"

ac lin 15 26e9 40e9
* index 0 = 26 GHz, 4 = 30 GHz, 14 = 40 GHz
let ipin = (v(src) - v(pin))/50
let zpin = v(pin)/ipin
let zin = 2*zpin
let gm_zin_re_ohm = real(zin[4])
let gm_zin_im_ohm = imag(zin[4])
let gm_zin_mag_ohm = mag(zin[4])
let idv = (i(vmopi) - i(vmoni))/v(pin)
let gm_id_per_vpin_ms = 1e3*mag(idv[4])
let s11 = (zpin - 50)/(zpin + 50)
let gm_s11_pin_26g_db = 20*log10(mag(s11[0]))
let gm_s11_pin_40g_db = 20*log10(mag(s11[14]))
let gm_s11_pin_db = max(gm_s11_pin_26g_db, gm_s11_pin_40g_db)
* capacitance at node X behind r, all of it (transistors, wiring, rppd end): the current
* through r is the instance's share of the pin current less what its pin-side loads take
let w = 2*pi*frequency
let c_r_pin = @n.xgmi.xr.nr1[a1]*1e12*0.09e-15 + @n.xgmi.xr.nr1[p1]*1e6*0.025e-15
let ir = ipin/2 - j(w)*c_r_pin*v(xgmi.n1)
let yx = ir/v(xgmi.x)
let gm_c_node_ff = 1e15*imag(yx[4])/real(w[4])
let gm_r_node_ohm = 1/real(yx[4])
print gm_zin_re_ohm gm_zin_im_ohm gm_zin_mag_ohm gm_id_per_vpin_ms
set idac = "$&gm_id_per_vpin_ms"
print gm_s11_pin_26g_db gm_s11_pin_40g_db gm_s11_pin_db gm_c_node_ff gm_r_node_ohm

* -10 dBm at 30 GHz (0.1 V pk at the pin): the class-AB stack must hold its VCB and VCE
alter @vrf[sin] = [ 0 0.2 30e9 0 0 0 ]
alter @vrfk[sin] = [ 0 0.2 30e9 0 0 0 ]
tran 0.5p 1.2n 0 0.5p
let vcb2 = v(xgmi.y) - v(xgmi.x)
let vcb3 = v(opi) - v(bi)
let vcb4 = v(oni) - v(bi)
let vce1 = v(xgmi.x)
let vce2 = v(xgmi.y)
let vce3 = v(opi) - v(xgmi.x)
let vce4 = v(oni) - v(xgmi.y)
meas tran m_vcb2 min vcb2 from=0.6n to=1.2n
meas tran m_vcb3 min vcb3 from=0.6n to=1.2n
meas tran m_vcb4 min vcb4 from=0.6n to=1.2n
meas tran m_vce1 max vce1 from=0.6n to=1.2n
meas tran m_vce2 max vce2 from=0.6n to=1.2n
meas tran m_vce3 max vce3 from=0.6n to=1.2n
meas tran m_vce4 max vce4 from=0.6n to=1.2n
meas tran m_vpin pp v(pin) from=0.6n to=1.2n
let gm_vpin_tran_pk_v = m_vpin/2
let vcbs = vector(4)
let vcbs[0] = $vcbdc
let vcbs[1] = m_vcb2
let vcbs[2] = m_vcb3
let vcbs[3] = m_vcb4
let gm_vcb_min_v = vecmin(vcbs)
let vces = vector(5)
let vces[0] = $vcedc
let vces[1] = m_vce1
let vces[2] = m_vce2
let vces[3] = m_vce3
let vces[4] = m_vce4
let gm_vce_max_v = vecmax(vces)
let vcb3k = v(opk) - v(bk)
let vcb4k = v(onk) - v(bk)
let vce3k = v(opk) - v(xgmk.x)
let vce4k = v(onk) - v(xgmk.y)
meas tran k_vcb3 min vcb3k from=0.6n to=1.2n
meas tran k_vcb4 min vcb4k from=0.6n to=1.2n
meas tran k_vce3 max vce3k from=0.6n to=1.2n
meas tran k_vce4 max vce4k from=0.6n to=1.2n
meas tran k_vpin pp v(pink) from=0.6n to=1.2n
let vcbs = vector(3)
let vcbs[0] = $vcbk
let vcbs[1] = k_vcb3
let vcbs[2] = k_vcb4
let vces = vector(3)
let vces[0] = $vcek
let vces[1] = k_vce3
let vces[2] = k_vce4
let gm_vcb_min_lopk_v = vecmin(vcbs)
let gm_vce_max_lopk_v = vecmax(vces)
let gm_vpin_lopk_pk_v = k_vpin/2
print gm_vpin_tran_pk_v gm_vcb_min_v gm_vce_max_v
print gm_vpin_lopk_pk_v gm_vcb_min_lopk_v gm_vce_max_lopk_v
* class AB holds: the 30 GHz tone of i_d over that of V_pin at -10 dBm against the AC figure,
* a single-bin DFT over the 18 whole periods from 0.6 ns to 1.2 ns on a uniform 0.5 ps grid;
* and the mean current into OP under drive (what the quad's load then drops)
linearize v(pin) i(vmopi) i(vmoni)
let win = time ge 0.6n
let ph = 2*pi*30e9*time
let idt = i(vmopi) - i(vmoni)
let vp = v(pin)
let idc = mean(win*idt*cos(ph)) / mean(win)
let ids = mean(win*idt*sin(ph)) / mean(win)
let vpc = mean(win*vp*cos(ph)) / mean(win)
let vps = mean(win*vp*sin(ph)) / mean(win)
let gm_id_per_vpin_m10dbm_ms = 1e3*sqrt((idc^2 + ids^2)/(vpc^2 + vps^2))
let gm_compression_db = 20*log10(gm_id_per_vpin_m10dbm_ms/$idac)
let gm_i_q3_m10dbm_ma = 1e3*mean(win*i(vmopi))/mean(win)
print gm_id_per_vpin_m10dbm_ms gm_compression_db gm_i_q3_m10dbm_ma

.endc
.end
