* dewmix_qrf nf: DSB noise figure at 100 MHz IF, I channel, the two-part estimate of nf
*
* The method, the windows and the post step are nf's: the gain G from a short transient with the
* LO running (RF at -30 dBm, 30.5 GHz, a 500 MHz IF, over 1 to 3 ns), the noise with the quads
* held switched, .noise at 100 MHz at the I output (N_IF) and at 30.1 GHz at the I core's output
* (N_RF, N_src), and the pin transfer H at 30.1 GHz; measure/noise.py combines them.
* The groups differ from nf's. The RF side adds the coupler (its loops' and termination's noise
* reaches the I transconductor through TI) and the LO match, and the LO-side entry of the core
* takes every resistor on LOP and LON, which now holds the Q quad's pin-side attenuator
* resistors too, as their noise reaches the I quad's bases through the shared pins.
* Left out, beside nf's list: the Q quad's base-side attenuator resistors, whose noise reaches
* LOP/LON through the Q quad's series resistors, and the Q transconductor's noise that the
* coupler passes back to TI.
* The hold is s11_qrf's (2.25 V through 50 ohm a side, 0.3 V base to base); one LO pair, 0 dBm a
* side through 50 ohm and a 2 pF kit MIM DC block, as conv_qrf.
.include cells/dewmix_qrf.sp

.param prf_dbm=-30
.param plo_dbm=0
* open-circuit amplitude of a source offering P into 50 ohm: sqrt(8 R P)
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))}

VCC vcc 0 {vdd}
IREF vcc iref 100u

* RF: 50 ohm source. The tone drives the gain transient; "ac 1" drives the AC and noise runs.
VRFS rfs 0 dc 0 ac 1 sin(0 {arf} 30.5e9 0 0 0)
RRF rfs rf 50

* LO, 30 GHz, as conv_qrf: both sources start from zero, so the DC blocks hold no offset when the
* LO starts
VLOP slp 0 dc 0 sin(0 {alo} 30e9 0 0 0)
VLON sln 0 dc 0 sin(0 {alo} 30e9 0 0 180)
RLOP slp blp 50
RLON sln bln 50
* DC blocks: 2 pF kit MIM (2.7 ohm at 30 GHz)
XCLOP blp clp cap_cmim w=36.5u l=36.5u
XCLON bln cln cap_cmim w=36.5u l=36.5u
* Links from the DC blocks to the LO pins: open (1 Gohm) while the quads are held, 1 mohm
* while the LO runs (altered before the transient)
RKP clp lop 1g
RKN cln lon 1g
* Hold, as s11_qrf: a floating 2.25 V through 50 ohm a side. Opened (1 Gohm) before the transient.
VHOLD hp hn dc 2.25
RHP hp lop 50
RHN hn lon 50

XDUT vcc 0 rf lop lon iref ifip ifin ifqp ifqn dewmix_qrf

* Loads: 1 kOhm || 200 fF differential, the next stage's input, noiseless (see above)
RLI ifip ifin 1k noisy=0
CLI ifip ifin 200f
RLQ ifqp ifqn 1k noisy=0
CLQ ifqp ifqn 200f

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
echo "method: DSB NF estimate with the quads held switched: F = 1 + (N_RF/N_src)(T/T0) (noise at 30.1 GHz at the I core output) + N_IF/(2 x 4kT0 x 50 x |H|^2 x G^2) (noise at 100 MHz at the I output; G from a transient at 500 MHz IF); source at T0 = 290 K; leaves out switching-transition noise, noise folded from LO harmonics and flicker upconversion"

* --- 2. the quads held switched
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
* collector currents of the I quad's switches: Q5/Q6 share EP, Q7/Q8 share EN
let i5 = @q.xdut.xcore.xqdi{$core_sep}xq5.qnpn13g2[ic]
let i6 = @q.xdut.xcore.xqdi{$core_sep}xq6.qnpn13g2[ic]
let i7 = @q.xdut.xcore.xqdi{$core_sep}xq7.qnpn13g2[ic]
let i8 = @q.xdut.xcore.xqdi{$core_sep}xq8.qnpn13g2[ic]
let split_i_ep = i5/(i5+i6)
let split_i_en = i8/(i7+i8)
print split_i_ep split_i_en
* (a) IF side: 100 MHz at the I output. With one point a run makes one plot, the densities
* (V/rtHz) of every device and of the total, and stays the current plot: write it whole
* (some sub-source names hold spaces, so an ascii raw file rather than wrdata)
noise v(ifip,ifin) vrfs lin 1 100e6 100e6 1
write nf_if.raw
* (b) RF side: 30.1 GHz at the I core's output
noise v(xdut.oip,xdut.oin) vrfs lin 1 30.1e9 30.1e9 1
write nf_rf.raw
* only the nodes needed from here on (a save list before .noise stops it)
save v(rf) v(rfs) v(ifip) v(ifin)
* (c) the pin transfer at 30.1 GHz (three points: ngspice drops the end of a two-point sweep),
* and the bench temperature in kelvin
ac lin 3 29.9e9 30.1e9
let tsim_k = 0*real(v(rf)) + @rrf[temp] + 273.15
wrdata nf_pin.dat v(rf) v(rfs) tsim_k

* --- 1. the LO running: open the hold, close the LO links
alter rhp 1g
alter rhn 1g
alter rkp 1m
alter rkn 1m
* (no operating-point table in the log)
option noinit
tran 0.4p 3n 0.9n 0.4p
wrdata nf_gain.dat v(rf) v(ifip) v(ifin)
.endc
.end
