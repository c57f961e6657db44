* dewmix_bias block bench: mirror outputs, VBQ generator, load step, start-up
* Prints (name = number): bias_iout_nom_ua (mean of the six outputs at 1.5 V),
* bias_iout_min_ua / bias_iout_max_ua (all six over 0.7 V .. VCC - 0.8 V),
* bias_iout_interact_pct (largest change of outputs 2-6 while output 1 goes 0 V .. VCC),
* bias_vbq_v, bias_vbq_err_mv (against the design line, 2.642 V + 0.2464 (VCC - 3.3 V) - 1.025 mV/K (T - 27 C)),
* bias_i_own_ma (cell supply current less the 600 uA it sources), bias_vce_max_v,
* bias_vbq_step_mv (settled VBQ change for a +1 mA and a -1 mA load step),
* bias_vbq_step_peak_mv (transient excursion of that step, with both quads' VBQ load),
* bias_vbq_dip_100u_mv and bias_vbq_ring_pct (100 uA step: dip, and swing past the settled
* value relative to the dip), bias_startup_err_pct, bias_startup_t_us (from the start of a
* 1 us ramp of supply, reference and loads until all are within 2 %), bias_startup_ok.
.include cells/dewmix_bias.sp
.csparam vddp={vdd}
.option method=gear reltol=1e-4

* supply; the cell's own pin current is read through Vpin
Vdd vdd 0 DC {vdd} PWL(0 {vdd} 1 {vdd})
Vpin vdd vcc DC 0
* bench reference: 100 uA from the supply into IREF
Iref vdd iref DC 100u PWL(0 100u 1 100u)
X1 vcc 0 iref vbq vbq o1 o2 o3 o4 o5 o6 dewmix_bias
* outputs loaded by DC sources: Vsw moves all six, Vsw1 offsets output 1 alone
Vsw sw 0 DC 1.5 PWL(0 1.5 1 1.5)
Vsw1 sw1 sw DC 0
Vo1 o1 sw1 DC 0
Vo2 o2 sw DC 0
Vo3 o3 sw DC 0
Vo4 o4 sw DC 0
Vo5 o5 sw DC 0
Vo6 o6 sw DC 0
* VBQ: what the two quads put on it (a 2 pF MIM each, and four LO attenuators, 50 ohm each into the
* LO sources' 50 ohm through 2 pF DC blocks), and a +-1 mA load step with 1 ns edges
XCqi vbq 0 cap_cmim w=36.5u l=36.5u
XCqq vbq 0 cap_cmim w=36.5u l=36.5u
XRt1 vbq l1 0 rppd w=10u l=1.66u b=0 m=1
XRt2 vbq l2 0 rppd w=10u l=1.66u b=0 m=1
XRt3 vbq l3 0 rppd w=10u l=1.66u b=0 m=1
XRt4 vbq l4 0 rppd w=10u l=1.66u b=0 m=1
XCb1 l1 s1 cap_cmim w=36.5u l=36.5u
XCb2 l2 s2 cap_cmim w=36.5u l=36.5u
XCb3 l3 s3 cap_cmim w=36.5u l=36.5u
XCb4 l4 s4 cap_cmim w=36.5u l=36.5u
Rs1 s1 0 50
Rs2 s2 0 50
Rs3 s3 0 50
Rs4 s4 0 50
Ild vbq 0 DC 0 PWL(0 0 2u 0 2.001u 1m 4u 1m 4.001u 0 6u 0 6.001u -1m 8u -1m 8.001u 0)
* temperature as a voltage for the target line
Btemp tk 0 V=temper

.control
* ---------------- operating point, outputs at 1.5 V
op
let vbq_t = 2.642 + 0.2464*(vddp - 3.3) - 1.025e-3*(v(tk) - 27)
let err = (v(vbq) - vbq_t)*1e3
let isrc = i(vo1)+i(vo2)+i(vo3)+i(vo4)+i(vo5)+i(vo6)
let inom = isrc/6*1e6
let iown = (i(vpin) - isrc)*1e3
* largest VCE of the cell's HBTs
let vq = vector(11)
let vq[0] = @q.x1.xqh.qnpn13g2[vbe] - @q.x1.xqh.qnpn13g2[vbc]
let vq[1] = @q.x1.xqref.qnpn13g2[vbe] - @q.x1.xqref.qnpn13g2[vbc]
let vq[2] = @q.x1.xqo.qnpn13g2[vbe] - @q.x1.xqo.qnpn13g2[vbc]
let vq[3] = @q.x1.xqoc.qnpn13g2[vbe] - @q.x1.xqoc.qnpn13g2[vbc]
let vq[4] = @q.x1.xqa.qnpn13g2[vbe] - @q.x1.xqa.qnpn13g2[vbc]
let vq[5] = @q.x1.xqb.qnpn13g2[vbe] - @q.x1.xqb.qnpn13g2[vbc]
let vq[6] = @q.x1.xqst.qnpn13g2[vbe] - @q.x1.xqst.qnpn13g2[vbc]
let vq[7] = @q.x1.xqr1.qnpn13g2[vbe] - @q.x1.xqr1.qnpn13g2[vbc]
let vq[8] = @q.x1.xqr2.qnpn13g2[vbe] - @q.x1.xqr2.qnpn13g2[vbc]
let vq[9] = @q.x1.xqca.qnpn13g2[vbe] - @q.x1.xqca.qnpn13g2[vbc]
let vq[10] = @q.x1.xqcb.qnpn13g2[vbe] - @q.x1.xqcb.qnpn13g2[vbc]
let vcemax = vecmax(vq)
let vbq0 = v(vbq)
echo "bias_iout_nom_ua = $&inom"
echo "bias_vbq_v = $&vbq0"
echo "bias_vbq_err_mv = $&err"
echo "bias_i_own_ma = $&iown"
echo "bias_vce_max_v = $&vcemax"
set vbq0 = "$&vbq0"
set i2n = "$&i(vo2)"
set i3n = "$&i(vo3)"
set i4n = "$&i(vo4)"
set i5n = "$&i(vo5)"
set i6n = "$&i(vo6)"
set i1n = "$&i(vo1)"
* ---------------- compliance: all six outputs from 0.7 V to VCC - 0.8 V
let vmax = vddp - 0.8
dc Vsw 0.7 $&vmax 0.05
let ia = vector(6)
let ib = vector(6)
let ia[0] = vecmin(i(vo1))
let ia[1] = vecmin(i(vo2))
let ia[2] = vecmin(i(vo3))
let ia[3] = vecmin(i(vo4))
let ia[4] = vecmin(i(vo5))
let ia[5] = vecmin(i(vo6))
let ib[0] = vecmax(i(vo1))
let ib[1] = vecmax(i(vo2))
let ib[2] = vecmax(i(vo3))
let ib[3] = vecmax(i(vo4))
let ib[4] = vecmax(i(vo5))
let ib[5] = vecmax(i(vo6))
let iomin = vecmin(ia)*1e6
let iomax = vecmax(ib)*1e6
echo "bias_iout_min_ua = $&iomin"
echo "bias_iout_max_ua = $&iomax"
wrdata compliance.txt i(vo1)
* ---------------- interaction: output 1 from 0 V to VCC, the others held at 1.5 V
let o1lo = -1.5
let o1hi = vddp - 1.5
dc Vsw1 $&o1lo $&o1hi 0.05
let dd = vector(5)
let dd[0] = vecmax(abs(i(vo2)/$i2n - 1))
let dd[1] = vecmax(abs(i(vo3)/$i3n - 1))
let dd[2] = vecmax(abs(i(vo4)/$i4n - 1))
let dd[3] = vecmax(abs(i(vo5)/$i5n - 1))
let dd[4] = vecmax(abs(i(vo6)/$i6n - 1))
let inter = vecmax(dd)*100
echo "bias_iout_interact_pct = $&inter"
* ---------------- VBQ load step, +1 mA (sourced) then -1 mA (sunk)
tran 1n 10u
meas tran vq_a find v(vbq) at=1.9u
meas tran vq_b find v(vbq) at=3.9u
meas tran vq_c find v(vbq) at=5.9u
meas tran vq_d find v(vbq) at=7.9u
meas tran vq_pmin min v(vbq) from=1.9u to=4u
meas tran vq_pmax max v(vbq) from=5.9u to=8u
let stp = vector(2)
let stp[0] = abs(vq_b - vq_a)
let stp[1] = abs(vq_d - vq_c)
let vstep = vecmax(stp)*1e3
let pk = vector(2)
let pk[0] = abs(vq_pmin - vq_a)
let pk[1] = abs(vq_pmax - vq_c)
let vpeak = vecmax(pk)*1e3
echo "bias_vbq_step_mv = $&vstep"
echo "bias_vbq_step_peak_mv = $&vpeak"
wrdata step.txt v(vbq)
* ---------------- ringing: a 100 uA load step, overshoot past the settled value
alter @ild[pwl] = [ 0 0 2u 0 2.001u 100u 4u 100u 4.001u 0 ]
tran 0.2n 6u
meas tran ra find v(vbq) at=1.9u
meas tran rb find v(vbq) at=3.9u
meas tran rc find v(vbq) at=5.9u
meas tran rmin min v(vbq) from=2u to=3.9u
meas tran rmax max v(vbq) from=2u to=3.9u
meas tran smax max v(vbq) from=4u to=5.9u
meas tran smin min v(vbq) from=4u to=5.9u
* dip on applying the load, and how far VBQ then swings past its settled value
let ring1 = (rmax - rb)/(rb - rmin)
let ring2 = (rc - smin)/(smax - rc)
let rr = vector(2)
let rr[0] = ring1
let rr[1] = ring2
let ringpct = vecmax(rr)*100
let dip = (ra - rmin)*1e3
echo "bias_vbq_ring_pct = $&ringpct"
echo "bias_vbq_dip_100u_mv = $&dip"
wrdata ring.txt v(vbq)
* ---------------- start-up: supply, reference and loads ramp up in 1 us
alter vdd dc = 0
alter iref dc = 0
alter vsw dc = 0
alter @vdd[pwl] = [ 0 0 1u $&vddp ]
alter @iref[pwl] = [ 0 0 1u 100u ]
alter @vsw[pwl] = [ 0 0 1u 1.5 ]
alter @ild[pwl] = [ 0 0 1 0 ]
tran 2n 15u
* each of VBQ and the six outputs within 2 % of its operating point from 10 us on
let evq = abs(v(vbq)/$vbq0 - 1)
let e1 = abs(i(vo1)/$i1n - 1)
let e2 = abs(i(vo2)/$i2n - 1)
let e3 = abs(i(vo3)/$i3n - 1)
let e4 = abs(i(vo4)/$i4n - 1)
let e5 = abs(i(vo5)/$i5n - 1)
let e6 = abs(i(vo6)/$i6n - 1)
let eall = evq
let eall = eall + (eall lt e1)*(e1 - eall)
let eall = eall + (eall lt e2)*(e2 - eall)
let eall = eall + (eall lt e3)*(e3 - eall)
let eall = eall + (eall lt e4)*(e4 - eall)
let eall = eall + (eall lt e5)*(e5 - eall)
let eall = eall + (eall lt e6)*(e6 - eall)
meas tran emax max eall from=10u to=15u
let emax_pct = emax*100
let ok = emax_pct lt 2
* settling time: the last time the worst of them leaves the 2 % band
meas tran tlast when eall=0.02 cross=last
let tset_us = tlast*1e6
echo "bias_startup_err_pct = $&emax_pct"
echo "bias_startup_t_us = $&tset_us"
echo "bias_startup_ok = $&ok"
wrdata startup.txt v(vbq) i(vo1) v(vdd)
.endc
.end
