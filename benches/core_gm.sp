* dewmix core_gm: the core's conversion transconductance into a fixed IF load
*
* RF 30.1 GHz at -30 dBm available through 50 ohm; LO 30 GHz at 0 dBm a side through 50 ohm
* and 2 pF DC blocks, Q lagging I by 90 deg. IGMI and IGMQ take 100 uA each from current sources,
* VBQ comes from the design line through 50 ohm, so the core's own decoupling carries the LO
* return. Each channel works into the quads' own loads and a fixed load of 200 ohm differential
* with 100 fF a side, read through an ammeter.
* gc_i_ms, gc_q_ms: differential 100 MHz current into the fixed load over the 30.1 GHz voltage
* at the RF pin, from single-bin DFTs over 10 ns (whole periods of LO, RF and IF); gc_min_ms is
* the weaker channel's.
.include cells/dewmix_core.sp

.param prf_dbm=-30
.param plo_dbm=0
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IGMI vcc igmi 100u
IGMQ vcc igmq 100u
BVBQ vbqs 0 V = 2.64 + 0.25*({vdd}-3.135) - 0.001*(temper-27)
RVBQ vbqs vbq 50

VRF rfs 0 dc 0 sin(0 {arf} 30.1e9 0 0 0)
RRF rfs rf 50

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

XDUT vcc 0 rf loip loin loqp loqn vbq igmi igmq oip oin oqp oqn dewmix_core

* fixed IF loads
VMI oip li 0
RLI li oin 200
CLIP oip 0 100f
CLIN oin 0 100f
VMQ oqp lq 0
RLQ lq oqn 200
CLQP oqp 0 100f
CLQN oqn 0 100f

.control
save v(rf) i(vmi) i(vmq)
tran 1p 15n 5n 1p
linearize v(rf) i(vmi) i(vmq)
let wif = 2*pi*100e6
let wrf = 2*pi*30.1e9
let vrf_pk = 2*sqrt(mean(v(rf)*cos(wrf*time))^2 + mean(v(rf)*sin(wrf*time))^2)
let ii_pk = 2*sqrt(mean(i(vmi)*cos(wif*time))^2 + mean(i(vmi)*sin(wif*time))^2)
let iq_pk = 2*sqrt(mean(i(vmq)*cos(wif*time))^2 + mean(i(vmq)*sin(wif*time))^2)
let gc_i_ms = 1e3*ii_pk/vrf_pk
let gc_q_ms = 1e3*iq_pk/vrf_pk
let gc_min_ms = min(gc_i_ms, gc_q_ms)
let vrf_pin_mv = 1e3*vrf_pk
print vrf_pin_mv gc_i_ms gc_q_ms gc_min_ms
.endc
.end
