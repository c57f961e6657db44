# dewmix_gm: design notes

All figures are schematic figures from `benches/blocks/gm.sp` run (when these notes were written) with the project's former block runner, on the same corner libraries; the bench now runs as `signoff sim signoff/dewmix.toml block_gm --corner C`
(corner named with each figure; `_hot` = tt at 3.135 V, 85 C; `_cold` = tt at 3.465 V, -40 C).

These notes describe the first circuit, before the mirror got its 70 ohm degeneration and r went
from 74.5 to 62.4 ohm, and with the estimated wire loads that the cell carried until the core was
drawn. The current figures are in the README and doc/design_review.rst. Design failures met on
this block, each with cause and fix, are in doc/failures.md.

## Figures worth knowing

- r is 74.5 ohm, not the plan's 87: npn13G2 at Nx=1 has re = 28.5 ohm, so the node is
  (1/gm + re)/2 = 32 ohm at 1 mA, not 13. rppd heads are 35 ohm.um / w an end (3.5 ohm at
  w = 10 um), by simulation.
- The replica's degeneration is rppd like r: the stack current moves 0.79 mA (fast_hot) to
  1.28 mA (_cold) on purpose, so that Re(Z_in) stays 94-103 ohm. The quad and the IF amplifier
  see that DC current range; the quad's load drop at 3.135 V, 85 C is then about 0.37 V
  (0.80 mA, wcs rsil), not the plan's 0.46 V.
- The reactance of Z_in at 30 GHz is -30 to -37 ohm: about -26 ohm of it is the pin-side
  capacitance (12.9 fF a transconductor at tt) and -7 ohm the DC block. Nothing in the cell can
  cancel it without an inductor; the RF feed's inductance, which the plan does not simulate,
  will. S11 of the pair is -13.2 dB at worst (slow_cold, 40 GHz) without the core's feed.
- Net capacitance at X from AC is only 5-11 fF: the transistors' depletion and diffusion
  capacitance is largely cancelled by the inductive rb/beta(jw) of Q1 and Q3.
- With the held-switched LO state (one stand-in base 0.32 V above VBQ), Q3's VCE reaches
  1.38 V at fast_hot with -10 dBm (gm bench, fast_hot), above the plan's 1.32 V: ff/85 C
  VBE at 0.8 mA is lower than the tt 0.83 V the plan used. 0.12 V of margin remains.
- With `cells/dewmix_quad.sp` in place of the stand-in, LO held by 0.6 V through 50 ohm a side:
  i_d/V_pin 9.05 mS and Z_in 97.9 - j33.2 ohm at tt; at slow_cold 8.54 mS, Q3 VCB -0.05 V
  (scratch deck, not kept).

## Found in files of other blocks

- The wire between the transconductor's OP/ON and the quad's EP/EN was counted twice
  (5 fF here, 4 fF in `dewmix_quad`); it is now counted once, here.
- Pin-side total with the core's own 8 fF feed: 8 + 2 x 12.9 = 33.8 fF at tt (45 fF budget,
  35 fF stretch); 2 x 14.0 + 8.8 = 36.8 fF with wcs capacitance (slow_cold).
- dewmix_bias must source its 100 uA into the IB pin at up to 1.91 V (slow_cold: 1.23 V below
  VCC) and down to 1.61 V (fast_hot); the pin carries a 2 pF MIM to GND.

## I/Q phase error over the mismatch set

Row phase_err_mc is missed: 10.8 deg worst of 20 samples at tt, 9 samples over 3 deg (conv,
schematic, mismatch set), against 0.05 deg nominal. On the worst sample (seed 7), a
held-switched AC run (quads held as in s11) gives the RF-to-quad-output phase of the two channels
within 1.2 deg, and the IF chains within 0.01 deg at 100 MHz: the error arises with the LO
running. Transients of the same sample (before VBQ moved 40 mV) with the HBT mismatch switched off (mm_ok=0) in one group
of devices at a time gave: transconductors' Q1/Q2 off 1.5 deg, Q3/Q4 off 1.5 deg, replicas off
7.5 deg, quads off 10.5 deg, IF chains off 10.5 deg, bias off 7.8 deg. The transconductors' core
devices carry it; the sample's DC currents show why they matter: Q3/Q2 of the Q channel run at
0.73/0.91 mA against the I channel's 0.99/1.29 mA. The kit draws a 10 % sigma of emitter area for
every npn13G2, whatever its Nx, so a larger device does not average it. The mechanism by which
the unbalanced transconductor turns into a switching-phase error is not found yet.
