* dewmix core: the quads' RF and IF currents with the core loaded by the IF amplifiers
*
* Bias, core and both IF amplifiers (feedback closed on their outputs) as in dewmix, without the
* buffers. RF 30.1 GHz at -30 dBm and LO 0 dBm a side, as in conv. The quad's RF current is read
* at the switches' emitters (Q5 + Q6 on EP less Q7 + Q8 on EN) and its IF current at their
* collectors (Q5 + Q7 into OP less Q6 + Q8 into ON). The collectors carry the IF current
* whatever the output node does, so a 10 ns window after 5 ns is enough here: against 15 to
* 25 ns it reads the same gain within 0.003 dB and phase within 0.02 deg (tt).
.include header.spice
.include cells.spice

.param prf_dbm=-30
.param plo_dbm=0
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

VRF rfs 0 dc 0 sin(0 {arf} 30.1e9 0 0 0)
RRF rfs rf 50

VLOIP sip 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} 30e9 0 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} 30e9 {0+1/(4*30e9)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} 30e9 {0+1/(4*30e9)} 0 180)
RLOIP sip bip 50
RLOIN sin bin 50
RLOQP sqp bqp 50
RLOQN sqn bqn 50
XCLOIP bip loip cap_cmim w=36.5u l=36.5u
XCLOIN bin loin cap_cmim w=36.5u l=36.5u
XCLOQP bqp loqp cap_cmim w=36.5u l=36.5u
XCLOQN bqn loqn cap_cmim w=36.5u l=36.5u

* dewmix without its buffers, wire loads as there
XBIAS vcc 0 iref vbq vbq bgi bgq iifi iifq ibufi ibufq dewmix_bias
XCORE vcc 0 rf loip loin loqp loqn vbq igmi igmq oip oin oqp oqn dewmix_core
XAI vcc 0 oip oin aip ain aip ain iifi dewmix_ifamp
XAQ vcc 0 oqp oqn aqp aqn aqp aqn iifq dewmix_ifamp
XCWRF rf 0 cparasitic c=8f
XCWLIP loip 0 cparasitic c=4f
XCWLIN loin 0 cparasitic c=4f
XCWLQP loqp 0 cparasitic c=4f
XCWLQN loqn 0 cparasitic c=4f
XCWVBQ vbq 0 cparasitic c=20f
XCWIIP oip 0 cparasitic c=10f
XCWIIN oin 0 cparasitic c=10f
XCWIQP oqp 0 cparasitic c=10f
XCWIQN oqn 0 cparasitic c=10f
* the buffers' bias lines end in 13 k, near where the buffers' reference diodes would hold them
XRBI ibufi 0 0 rppd w=1u l=50u b=0 m=1
XRBQ ibufq 0 0 rppd w=1u l=50u b=0 m=1
XSUM vcc 0 oip oin oqp oqn bgi bgq igmi igmq dewmix_sumloop

.control
set wr_singlescale
set wr_vecnames
* names below the core's cells: joined by '_' when the core runs extracted (xqdi_xq5), by '.'
* from its schematic (--schematic); with neither or both, core_sep stays unset and the run fails
save all @q.xcore.xqdi_xq5.qnpn13g2[ic] @q.xcore.xqdi.xq5.qnpn13g2[ic]
op
set core_flat = ( $&@q.xcore.xqdi_xq5.qnpn13g2[ic] )
set core_nested = ( $&@q.xcore.xqdi.xq5.qnpn13g2[ic] )
if $#core_flat = 1 & $#core_nested = 0
  set core_sep = "_"
end
if $#core_flat = 0 & $#core_nested = 1
  set core_sep = "."
end
delete all
save v(rf)
+ @q.xcore.xqdi{$core_sep}xq5.qnpn13g2[ie] @q.xcore.xqdi{$core_sep}xq6.qnpn13g2[ie] @q.xcore.xqdi{$core_sep}xq7.qnpn13g2[ie] @q.xcore.xqdi{$core_sep}xq8.qnpn13g2[ie]
+ @q.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic] @q.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic] @q.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic] @q.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic]
+ @q.xcore.xqdq{$core_sep}xq5.qnpn13g2[ie] @q.xcore.xqdq{$core_sep}xq6.qnpn13g2[ie] @q.xcore.xqdq{$core_sep}xq7.qnpn13g2[ie] @q.xcore.xqdq{$core_sep}xq8.qnpn13g2[ie]
+ @q.xcore.xqdq{$core_sep}xq5.qnpn13g2[ic] @q.xcore.xqdq{$core_sep}xq6.qnpn13g2[ic] @q.xcore.xqdq{$core_sep}xq7.qnpn13g2[ic] @q.xcore.xqdq{$core_sep}xq8.qnpn13g2[ic]
tran 2p 15n 4n 2p
let rf_i = -(@q.xcore.xqdi{$core_sep}xq5.qnpn13g2[ie] + @q.xcore.xqdi{$core_sep}xq6.qnpn13g2[ie]) + (@q.xcore.xqdi{$core_sep}xq7.qnpn13g2[ie] + @q.xcore.xqdi{$core_sep}xq8.qnpn13g2[ie])
let if_i = (@q.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic] + @q.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic]) - (@q.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic] + @q.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic])
let rf_q = -(@q.xcore.xqdq{$core_sep}xq5.qnpn13g2[ie] + @q.xcore.xqdq{$core_sep}xq6.qnpn13g2[ie]) + (@q.xcore.xqdq{$core_sep}xq7.qnpn13g2[ie] + @q.xcore.xqdq{$core_sep}xq8.qnpn13g2[ie])
let if_q = (@q.xcore.xqdq{$core_sep}xq5.qnpn13g2[ic] + @q.xcore.xqdq{$core_sep}xq7.qnpn13g2[ic]) - (@q.xcore.xqdq{$core_sep}xq6.qnpn13g2[ic] + @q.xcore.xqdq{$core_sep}xq8.qnpn13g2[ic])
wrdata core.dat v(rf) rf_i if_i rf_q if_q
.endc
.end
