* dewmix_buf block bench: operating point, gain to 1.5 GHz, stress
* The input is driven differentially at the IF amplifier's output DC through 30 ohm a side
* (about the IF amplifier's closed-loop output impedance); IB is fed by 100 uA from VCC,
* a stand-in for dewmix_bias. Load: 1 kOhm || 200 fF differential, as the specification's.
.include cells/dewmix_buf.sp
.param vin_dc=2.3
VCC vcc 0 {vdd}
VIP sp 0 dc {vin_dc} ac 0.5
VIN sn 0 dc {vin_dc} ac -0.5
RSP sp inp 30
RSN sn inn 30
IB vcc ib 100u
XDUT vcc 0 inp inn outp outn ib dewmix_buf
RL outp outn 1k
CL outp outn 200f
.control
op
let ivcc = -i(vcc)
let buf_i_ma = ivcc*1000
let buf_out_dc_v = v(outp)
let buf_vce_f_v = v(xdut.cfp) - v(outp)
let buf_vcb_f_v = v(xdut.cfp) - v(inp)
let buf_vce_s_v = v(outp) - v(xdut.ep)
let buf_i_sink_ma = 1000*@q.xdut.xqsp.qnpn13g2[ic]
let buf_ib_v = v(ib)
print buf_i_ma buf_out_dc_v buf_vce_f_v buf_vcb_f_v buf_vce_s_v buf_i_sink_ma buf_ib_v
ac dec 20 10e6 20e9
let g = mag(v(outp) - v(outn))
meas ac buf_gain_100m find g at=100e6
meas ac buf_gain_1g5 find g at=1.5e9
.endc
.end
