* dewmix bias: stack headroom, stress and supply power, in three states in one transient
*
*   0    to 0.3 ns  LO off: the operating point (LO sources at zero, DC blocks charged)
*   0.3  to 0.8 ns  LO running, 0 dBm a side, exact quadrature (each source starts from zero,
*                   Q a quarter period after I, so no step reaches the bases)
*   0.8  to 3.3 ns  LO running and RF at -10 dBm, 30.5 GHz (a 500 MHz IF, 1.25 periods)
* vcb_min_v: least VCB of any transconductor, quad or cascode HBT over the whole run;
* vce_max_v: largest VCE of any HBT in the circuit over the whole run
* (both from benches/stack_probes.inc, generated from the cells by tools/stack_probes.py, whose
* control block follows this deck's and so runs after the transient; it reads core_sep, set here);
* p_mw: supply power from VCC with the LO running, LO excluded, over 0.4 to 0.8 ns (12 LO periods).
* The rows run this deck at the plan's stack cases: 3.135 V at -40 C and 85 C, 3.465 V at -40 C and 85 C.
.include cells/dewmix.sp

.param alo={sqrt(8*50*1e-3)}
.param arf={sqrt(8*50*1e-3*10**(-10/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

VRF rfs 0 dc 0 sin(0 {arf} 30.5e9 0.8e-9 0 0)
RRF rfs rf 50

VLOIP sip 0 dc 0 sin(0 {alo} 30e9 3e-10 0 0)
VLOIN sin 0 dc 0 sin(0 {alo} 30e9 3e-10 0 180)
VLOQP sqp 0 dc 0 sin(0 {alo} 30e9 {3e-10+1/(4*30e9)} 0 0)
VLOQN sqn 0 dc 0 sin(0 {alo} 30e9 {3e-10+1/(4*30e9)} 0 180)
RLOIP sip bip 50
RLOIN sin bin 50
RLOQP sqp bqp 50
RLOQN sqn bqn 50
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

tran 0.5p 3.3n 0 1p
let p_vcc = -1000*i(vcc)*v(vcc)
meas tran p_mw avg p_vcc from=0.4e-9 to=0.8e-9
.endc
.include benches/stack_probes.inc
.end
