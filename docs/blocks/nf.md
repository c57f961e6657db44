# nf: design notes

Figures are schematic figures from the `nf` bench (`benches/nf.sp` with `measure/noise.py` as its
post step), run with `signoff sim` at the corner named beside each.

## Design failures

**.noise did not run.** The first deck set its `save` list at the top of the control section, and
both noise runs stopped with "no data saved for Noise analysis; analysis not run" (nf, tt, with a
stand-in bias). Cause: a save list that names only node voltages leaves the noise analysis nothing
to keep. Fix: the save list is set after the noise runs, before the AC and transient runs.

**The IF noise plot written twice.** The deck selected the second run's plot as `noise3`, on the
belief that each run makes a density plot and an integrated plot; `setplot noise3` failed and the
first plot was written as `nf_rf.raw` too (nf, tt). Cause: a one-point sweep makes no integrated
plot, so the second run is `noise2`. Fix: each plot is written right after its run, while it is the
current plot, and `measure/noise.py` checks each file's plot name and frequency.

**The pin transfer file had one row.** `ac lin 2 30.1e9 30.5e9` gave one point, and the reader
(which needs two rows) refused the file (nf, tt). Cause: ngspice drops the end point of a two-point
linear sweep. Fix: `ac lin 3 29.9e9 30.1e9`, both sidebands and the LO.

**Raw file refused: a name given twice.** Once the bias block came in, `nf_if.raw` held two
sub-sources named `..._flicker` under each HV MOS, and the reader refused the file as garbled (nf,
tt). Cause: the compiled MOS model gives two of its noise sources one name. Fix: repeated names are
allowed among sub-sources (which are not counted) and refused among devices and totals.

**The IF group named instances that had gone.** The groups first named `xdut.xifi` and `xdut.xbufi`;
the top level now builds each IF channel as one instance, `XCHI`/`XCHQ` (amplifier `XIF` and buffer
`XBUF` inside), and the group check stopped the run with "no device under xdut.xifi" (nf, tt).
Cause: the hierarchy changed under the bench. Fix: the IF group is `xdut.xchi`; the check that a
group finds a noisy device is what caught it, and stays.

**Method line cut short.** The unquoted `echo` lost its commas and everything after the first
semicolon (nf, tt). Cause: ngspice's control language reads them as separators. Fix: the line is quoted.

## Finding: the estimate misses the stretch row (schematic)

nf_dsb_db = 19.48 dB at tt (max 18 dB, stretch); 19.54 dB at slow_cold, 19.01 dB at fast_hot
(nf; schematic). At tt F_DSB = 88.6 = F_RF 70.9 + 17.8 from the IF side; G = 13.92 dB at 500 MHz IF.
- RF side (nf_rf.raw, tt, excess noise over the source's, T0-referred): I transconductor Q2 (the
  mirror output, Nx=1) 37.9, Q1 (the diode) 22.3, Q3 3.8, series r 3.6, the I quad's switches
  1.8. In Q1 and Q2 the Nx=1 base resistance (rb + rbi + rbp, about 80 ohm, estimated from its
  share) and re (28.5 ohm) dominate; Q2's noise reaches ON with nothing of r to divide it. The
  I/Q split at the RF pin also gives each channel only part of the source's noise, while its own
  transconductor's noise is whole.
- IF side (nf_if.raw, tt, in units of the source's output noise at the IF): the quad loads
  (340 ohm rsil) 3.7 each, the IF amplifier's input followers 2.6 each, its Rf 1.25 each, the
  rest 2.9 (the amplifier's pair devices 0.6 each among it); the bias 0.01.
- Closing the row needs the RF side: Q1/Q2 larger than Nx=1 (lower rb and re) is the lever, at the
  cost of node-X capacitance in the S11 budget; that is the transconductor's trade.
- G taken at 500 MHz IF is 0.26 dB above the 100 MHz figure (13.66 dB from an 11 ns variant of the
  same transient, tt), so the IF part is read about 0.05 dB low in nf_dsb_db.
