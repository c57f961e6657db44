* dewmix_qrf LO match block bench: the LO port's return loss and each quad's base swing
*
* The whole IP with its real quads (the extracted qrf core). AC: the LO pair driven in antiphase
* through 50 ohm a side and conv's 2 pF DC blocks; the return loss is taken at the pins against
* 100 ohm differential. Swing, AC: the sources set to 0 dBm available a side (0.632 V open
* circuit), each quad's base-to-base amplitude halved, at the operating point. Swing, transient:
* the same LO at 30 GHz for 0.6 ns, amplitude as half the peak to peak over the last 0.1 ns.
* Figures: lo_rl_26_db, lo_rl_30_db, lo_rl_40_db, lo_base_{i,q}_ac_vpk, lo_base_{i,q}_vpk.
.include cells/dewmix_qrf.sp

.param plo_dbm=0
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u
RRF rf 0 50

VLOP slp 0 dc 0 ac {alo} sin(0 {alo} 30e9 0 0 0)
VLON sln 0 dc 0 ac {alo} 180 sin(0 {alo} 30e9 0 0 180)
RLOP slp blp 50
RLON sln bln 50
XCLOP blp clp cap_cmim w=36.5u l=36.5u
XCLON bln cln cap_cmim w=36.5u l=36.5u
VSP clp lop 0
VSN cln lon 0

XDUT vcc 0 rf lop lon iref ifip ifin ifqp ifqn dewmix_qrf
RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

.control
set wr_singlescale
* names below the core's cells: '_' extracted (xqdi_xq5), '.' from the schematic; core_sep
* stays unset, and the first probe fails the run, when neither or both are found
save all @q.xdut.xcore.xqdi_xq5.qnpn13g2[ic] @q.xdut.xcore.xqdi.xq5.qnpn13g2[ic]
op
set core_flat = ( $&@q.xdut.xcore.xqdi_xq5.qnpn13g2[ic] )
set core_nested = ( $&@q.xdut.xcore.xqdi.xq5.qnpn13g2[ic] )
if $#core_flat = 1 & $#core_nested = 0
  set core_sep = "_"
end
if $#core_flat = 0 & $#core_nested = 1
  set core_sep = "."
end
delete all

* return loss and swing at the operating point
ac lin 15 26e9 40e9
let zd = (v(lop) - v(lon))/(0.5*(i(vsp) - i(vsn)))
let rl = -20*log10(abs((zd - 100)/(zd + 100)))
let swi = abs(v(xdut.xcore.xqdi{$core_sep}bp) - v(xdut.xcore.xqdi{$core_sep}bn))/2
let swq = abs(v(xdut.xcore.xqdq{$core_sep}bp) - v(xdut.xcore.xqdq{$core_sep}bn))/2
let zr = real(zd)
let zi = imag(zd)
print frequency zr zi rl swi swq
let lo_rl_26_db = rl[0]
let lo_rl_30_db = rl[4]
let lo_rl_40_db = rl[14]
let lo_base_i_ac_vpk = swi[4]
let lo_base_q_ac_vpk = swq[4]
print lo_rl_26_db lo_rl_30_db lo_rl_40_db lo_base_i_ac_vpk lo_base_q_ac_vpk

* swing with the LO running
option noinit
tran 0.5p 0.6n 0.4n 0.5p
let bi = v(xdut.xcore.xqdi{$core_sep}bp) - v(xdut.xcore.xqdi{$core_sep}bn)
let bq = v(xdut.xcore.xqdq{$core_sep}bp) - v(xdut.xcore.xqdq{$core_sep}bn)
meas tran bimax max bi from=0.5n to=0.6n
meas tran bimin min bi from=0.5n to=0.6n
meas tran bqmax max bq from=0.5n to=0.6n
meas tran bqmin min bq from=0.5n to=0.6n
let lo_base_i_vpk = (bimax - bimin)/4
let lo_base_q_vpk = (bqmax - bqmin)/4
print lo_base_i_vpk lo_base_q_vpk
.endc
.end
