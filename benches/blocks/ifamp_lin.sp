dewmix_ifamp linearity bench: IF amplifier and buffer in place, 100 MHz tone, compression at 0.5 V pk differential at the load
* The quad stand-in (340 ohm rsil loads, 30 fF a side, 1 mA DC a side) carries a
* differential 100 MHz Norton current; the amplifier drives dewmix_buf into 1 kOhm || 200 fF.
* Two transients: a small tone (1/50 of the large one) gives the linear gain, a tone sized
* for about 0.5 V pk differential at the load gives the large-signal gain. Each amplitude
* is a single-bin DFT over whole periods after the coupling capacitors have settled.
* The plan, Linearity: IF amp and buffer within 1 dB of linear to 0.5 V pk differential.
* IT and IB are fed 100 uA from VCC, a stand-in for dewmix_bias.
.include cells/dewmix_ifamp.sp
.include cells/dewmix_buf.sp
.param ipk = 0.62m

VDD vdd 0 {vdd}
XRLP vdd qp 0 rsil w=2u l=96.9u b=0 m=1
XRLN vdd qn 0 rsil w=2u l=96.9u b=0 m=1
CQP qp 0 30f
CQN qn 0 30f
* 1 mA DC a side plus half the differential tone each way (i_d = i_P - i_N = ipk sin wt)
IQP qp 0 dc 1m sin(1m {-ipk/2} 100e6 0 0 0)
IQN qn 0 dc 1m sin(1m {ipk/2} 100e6 0 0 0)
X1 vdd 0 qp qn op on op on it dewmix_ifamp
IIT vdd it 100u
XCWP op 0 cparasitic c=10f
XCWN on 0 cparasitic c=10f
XB1 vdd 0 op on bp bn ib dewmix_buf
IIB vdd ib 100u
RL bp bn 1k
CL bp bn 200f

.control
save v(bp) v(bn)
let f0 = 100e6
let npts = 400
* settle 100 ns (the coupling corner is ~20 MHz), then 10 whole periods
let tstart = 100e-9
let tstop = 200e-9
* ---- large tone
tran 25e-12 200e-9 0 25e-12
linearize v(bp) v(bn)
let vd = v(bp) - v(bn)
let tt = time
let win = tt ge tstart
let nw = mean(win)
let c = 2/nw * mean(win * vd * cos(2*pi*f0*tt))
let s = 2/nw * mean(win * vd * sin(2*pi*f0*tt))
let a_large = sqrt(c*c + s*s)
set al = "$&a_large"
* ---- small tone, 1/50 of the large
alter @iqp[sin] = [ 1m -6.2e-6 100e6 0 0 0 ]
alter @iqn[sin] = [ 1m 6.2e-6 100e6 0 0 0 ]
tran 25e-12 200e-9 0 25e-12
linearize v(bp) v(bn)
let vd = v(bp) - v(bn)
let tt = time
let win = tt ge tstart
let nw = mean(win)
let c = 2/nw * mean(win * vd * cos(2*pi*f0*tt))
let s = 2/nw * mean(win * vd * sin(2*pi*f0*tt))
let a_small = sqrt(c*c + s*s)
let ifamp_lin_vpk_v = $al
let ifamp_lin_gain_ohm = 50 * a_small / 0.62e-3
let ifamp_compr_db = 20*log10(50 * a_small / $al)
print ifamp_lin_vpk_v ifamp_lin_gain_ohm ifamp_compr_db
.endc
.end
