* dewmix_qrf compress: the whole qrf channel, RF pin to the loaded buffer outputs, one tone at 30.1 GHz
*
* compress.sp on the qrf IP, with conv_qrf's LO. The model_qrf bench runs it at -30 and -10 dBm and
* takes the cubic from each channel's gain, per volt at its own transconductor's pin (TI, TQ).
* From the -30 dBm run it also takes the quads' RF and IF currents, read as core.sp reads them.
.include header.spice
.include cells.spice
.include hier.spice

.param prf_dbm=-30
.param plo_dbm=0
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

VRF1 rf1 0 dc 0 sin(0 {arf} 30.1e9 0 0 0)
RRF rf1 rf 50

* LO as in conv_qrf
VLOP slp 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLON sln 0 dc 0 sin(0 {alo} 30e9 0 0 180)
RLOP slp blp 50
RLON sln bln 50
XCLOP blp lop cap_cmim w=36.5u l=36.5u
XCLON bln lon cap_cmim w=36.5u l=36.5u

XDUT vcc 0 rf lop lon iref ifip ifin ifqp ifqn dewmix_qrf

RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

.control
set wr_singlescale
set wr_vecnames
* names below the core's cells: joined by '_' when the core runs extracted (xqdi_xq5), by '.'
* from its schematic (--schematic); with neither or both, core_sep stays unset and the run fails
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
save v(rf) v(xdut.ti) v(xdut.tq) v(ifip) v(ifin) v(ifqp) v(ifqn)
+ @q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ie] @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ie] @q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ie] @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ie]
+ @q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic] @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic] @q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic] @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic]
+ @q.xdut.xcore.xqdq{$core_sep}xq5.qnpn13g2[ie] @q.xdut.xcore.xqdq{$core_sep}xq6.qnpn13g2[ie] @q.xdut.xcore.xqdq{$core_sep}xq7.qnpn13g2[ie] @q.xdut.xcore.xqdq{$core_sep}xq8.qnpn13g2[ie]
+ @q.xdut.xcore.xqdq{$core_sep}xq5.qnpn13g2[ic] @q.xdut.xcore.xqdq{$core_sep}xq6.qnpn13g2[ic] @q.xdut.xcore.xqdq{$core_sep}xq7.qnpn13g2[ic] @q.xdut.xcore.xqdq{$core_sep}xq8.qnpn13g2[ic]
tran 2p 25n 4n 2p
let rf_i = -(@q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ie] + @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ie]) + (@q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ie] + @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ie])
let if_i = (@q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic] + @q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic]) - (@q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic] + @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic])
let rf_q = -(@q.xdut.xcore.xqdq{$core_sep}xq5.qnpn13g2[ie] + @q.xdut.xcore.xqdq{$core_sep}xq6.qnpn13g2[ie]) + (@q.xdut.xcore.xqdq{$core_sep}xq7.qnpn13g2[ie] + @q.xdut.xcore.xqdq{$core_sep}xq8.qnpn13g2[ie])
let if_q = (@q.xdut.xcore.xqdq{$core_sep}xq5.qnpn13g2[ic] + @q.xdut.xcore.xqdq{$core_sep}xq7.qnpn13g2[ic]) - (@q.xdut.xcore.xqdq{$core_sep}xq6.qnpn13g2[ic] + @q.xdut.xcore.xqdq{$core_sep}xq8.qnpn13g2[ic])
wrdata compress.dat v(rf) v(xdut.ti) v(xdut.tq) v(ifip) v(ifin) v(ifqp) v(ifqn) rf_i if_i rf_q if_q
.endc
.end
