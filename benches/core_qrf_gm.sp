* dewmix core_qrf_gm: the qrf core's conversion transconductance on each channel into a fixed IF load
*
* RF 30.1 GHz into RFI and RFQ from two 100 ohm sources, RFQ's leading by 90 deg, each with the EMF
* of -30 dBm available through 50 ohm (what a lossless coupler hands each transconductor). One LO at
* 30 GHz drives both quads in phase through 2 pF DC blocks, 0 dBm a side available from 25 ohm (a
* lossless match from 50 ohm onto the two attenuators in parallel). IGMI and IGMQ take 100 uA each
* from current sources, VBQ comes from the design line through 50 ohm, so the core's own decoupling
* carries the LO return. Each channel works into the quads' own loads and a fixed load of 200 ohm
* differential with 100 fF a side, read through an ammeter.
* gc_i_ms, gc_q_ms: differential 100 MHz current into the fixed load over the 30.1 GHz voltage at the
* channel's own RF pin, from single-bin DFTs over 10 ns (whole periods of LO, RF and IF); gc_min_ms
* is the weaker channel's. phase_err_deg: the Q channel's IF phase less the I channel's, less 90 deg.
.include cells/dewmix_core_qrf.sp

.param prf_dbm=-30
.param plo_dbm=0
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*25*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IGMI vcc igmi 100u
IGMQ vcc igmq 100u
BVBQ vbqs 0 V = 2.64 + 0.25*({vdd}-3.135) - 0.001*(temper-27)
RVBQ vbqs vbq 50

* I is Q delayed by a quarter period, so Q leads; a source holds zero until its delay
VRFI rfis 0 dc 0 sin(0 {arf} 30.1e9 {1/(4*30.1e9)} 0 0)
VRFQ rfqs 0 dc 0 sin(0 {arf} 30.1e9 0 0 0)
RRFI rfis rfi 100
RRFQ rfqs rfq 100

VLOP slp 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLON sln 0 dc 0 sin(0 {alo} 30e9 0 0 180)
RLOP slp blp 25
RLON sln bln 25
XCLOP blp lop cap_cmim w=36.5u l=36.5u
XCLON bln lon cap_cmim w=36.5u l=36.5u

XDUT vcc 0 rfi rfq lop lon vbq igmi igmq oip oin oqp oqn dewmix_core_qrf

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
save v(rfi) v(rfq) i(vmi) i(vmq)
tran 1p 15n 5n 1p
linearize v(rfi) v(rfq) i(vmi) i(vmq)
let wif = 2*pi*100e6
let wrf = 2*pi*30.1e9
let vrfi_pk = 2*sqrt(mean(v(rfi)*cos(wrf*time))^2 + mean(v(rfi)*sin(wrf*time))^2)
let vrfq_pk = 2*sqrt(mean(v(rfq)*cos(wrf*time))^2 + mean(v(rfq)*sin(wrf*time))^2)
* IF phasors, a cos(wt + phi) read as a e^(j phi)
let if_i = 2*mean(i(vmi)*cos(wif*time)) - j(2*mean(i(vmi)*sin(wif*time)))
let if_q = 2*mean(i(vmq)*cos(wif*time)) - j(2*mean(i(vmq)*sin(wif*time)))
let gc_i_ms = 1e3*mag(if_i)/vrfi_pk
let gc_q_ms = 1e3*mag(if_q)/vrfq_pk
let gc_min_ms = min(gc_i_ms, gc_q_ms)
let phase_err_deg = ph(if_q/if_i)*180/pi - 90
let vrfi_mv = 1e3*vrfi_pk
let vrfq_mv = 1e3*vrfq_pk
print vrfi_mv vrfq_mv gc_i_ms gc_q_ms gc_min_ms phase_err_deg
.endc
.end
