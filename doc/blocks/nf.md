# nf: design notes

Figures are schematic figures from the `nf` bench (`benches/nf.sp` with `measure/noise.py` as its
post step), run with `signoff sim` at the corner named beside each.

Design failures met on this block, each with cause and fix, are in doc/failures.md.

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
