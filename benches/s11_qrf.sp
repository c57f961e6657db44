* dewmix_qrf s11: input match at the RF pin through the coupler, 26 to 40 GHz, quads held switched
*
* The LO pair is held by a floating source through its two 50 ohm source resistors, as in s11.
* The match loops pass the DC to both quads' attenuators in parallel (25 ohm a pin), so the hold
* is 2.25 V rather than 1.5 V: 15 mA through 150 ohm puts 0.75 V across the pins and 0.3 V base
* to base, each quad held as in s11. The quad current split is printed beside the figure (>= 0.99
* expected).
* Figure (measure/extract.py, the post step): s11_max_db.
.include cells/dewmix_qrf.sp

VCC vcc 0 {vdd}
IREF vcc iref 100u

VRFS rfs 0 dc 0 ac 1
RRF rfs rfx 50
VRFSENSE rfx rf 0

VHOLD hp hn dc 2.25
RLOP hp lop 50
RLON hn lon 50

XDUT vcc 0 rf lop lon iref ifip ifin ifqp ifqn dewmix_qrf
RLI ifip ifin 1k
CLI ifip ifin 200f
RLQ ifqp ifqn 1k
CLQ ifqp ifqn 200f

.control
set wr_singlescale
set wr_vecnames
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
* collector currents of both quads' switches: Q5/Q6 share EP, Q7/Q8 share EN
let i5 = @q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic]
let i6 = @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic]
let i7 = @q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic]
let i8 = @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic]
let j5 = @q.xdut.xcore.xqdq{$core_sep}xq5.qnpn13g2[ic]
let j6 = @q.xdut.xcore.xqdq{$core_sep}xq6.qnpn13g2[ic]
let j7 = @q.xdut.xcore.xqdq{$core_sep}xq7.qnpn13g2[ic]
let j8 = @q.xdut.xcore.xqdq{$core_sep}xq8.qnpn13g2[ic]
let split_i_ep = i5/(i5+i6)
let split_i_en = i8/(i7+i8)
let split_q_ep = j5/(j5+j6)
let split_q_en = j8/(j7+j8)
print split_i_ep split_i_en split_q_ep split_q_en
ac lin 29 26e9 40e9
wrdata s11.dat v(rf) i(vrfsense)
.endc
.end
