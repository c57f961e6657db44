* dewmix currents: DC current of each quad emitter pair, LO and RF off
*
* A pair's current is the emitter current of its two switches (Q5 + Q6 on EP, Q7 + Q8 on EN).
* Figures: quad_ip_ma, quad_in_ma, quad_qp_ma, quad_qn_ma (I and Q quads, EP and EN pairs);
* sum_i_ma, sum_q_ma (both pairs of a quad, the transconductor's summed current);
* split_i_pct, split_q_pct (100 (EP - EN) / sum); sum_iq_pct (100 (sum_q - sum_i) / sum_i).
.include cells/dewmix.sp

VCC vcc 0 {vdd}
IREF vcc iref 100u
RRF rf 0 50

* LO pins through the sources' 50 ohm and the DC blocks, as in conv with the sources at zero
RLOIP bip 0 50
RLOIN bin 0 50
RLOQP bqp 0 50
RLOQN bqn 0 50
XCLOIP bip loip cap_cmim w=36.5u l=36.5u
XCLOIN bin loin cap_cmim w=36.5u l=36.5u
XCLOQP bqp loqp cap_cmim w=36.5u l=36.5u
XCLOQN bqn loqn cap_cmim w=36.5u l=36.5u

XDUT vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn dewmix
RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

.control
* names below the core's cells: joined by '_' when the core runs extracted (xqdi_xq5), by '.'
* from its schematic (--schematic). An op with both spellings of one switch saved tells which;
* with neither or both, core_sep stays unset and the first probe that uses it fails the run.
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
echo names below xdut.xcore joined by {$core_sep}
let quad_ip_ma = -1e3*(@q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ie] + @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ie])
let quad_in_ma = -1e3*(@q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ie] + @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ie])
let quad_qp_ma = -1e3*(@q.xdut.xcore.xqdq{$core_sep}xq5.qnpn13g2[ie] + @q.xdut.xcore.xqdq{$core_sep}xq6.qnpn13g2[ie])
let quad_qn_ma = -1e3*(@q.xdut.xcore.xqdq{$core_sep}xq7.qnpn13g2[ie] + @q.xdut.xcore.xqdq{$core_sep}xq8.qnpn13g2[ie])
let sum_i_ma = quad_ip_ma + quad_in_ma
let sum_q_ma = quad_qp_ma + quad_qn_ma
let split_i_pct = 100*(quad_ip_ma - quad_in_ma)/sum_i_ma
let split_q_pct = 100*(quad_qp_ma - quad_qn_ma)/sum_q_ma
let sum_iq_pct = 100*(sum_q_ma - sum_i_ma)/sum_i_ma
let vbq_v = v(xdut.vbq)
print quad_ip_ma quad_in_ma quad_qp_ma quad_qn_ma
print sum_i_ma sum_q_ma split_i_pct split_q_pct sum_iq_pct vbq_v
.endc
.end
