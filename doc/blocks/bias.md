# dewmix_bias: design notes

All figures are schematic figures from `benches/blocks/bias.sp` run (when these notes were written) with the project's former block runner, on the same corner libraries; the bench now runs as `signoff sim signoff/dewmix.toml block_bias --corner C`
(corner and `--at` named beside each figure), unless a note says otherwise.

Design failures met on this block, each with cause and fix, are in doc/failures.md.

## Findings on the plan (the plan, 'Blocks, ports and budgets' and 'Headroom and stress')

- The suggested natural form of the VBQ generator (divider, VBE multiplier, NPN emitter follower)
  cannot reach VBQ: an NPN follower from VCC needs its base at VBQ + VBE = 3.5-3.7 V, above the
  supply. Nor can VCC and VBE alone give 2.68 V with both +0.25 V/V and -1.04 mV/K: with the kit's
  VBE (0.79 V, -0.98 mV/K at 100 uA) the target is VBQ = 0.25 VCC + about 2 VBE + 0.28 V of PTAT.
  The cell therefore regulates VBQ with a Brokaw pair (the PTAT term) and a PMOS pull-up.
- "Hold VBQ within 5 mV for a +-1 mA load step" can only hold once settled: with the plan's 2 pF on
  VBQ, 1 mA moves it 5 mV in 10 ps. Settled change 1.0-2.7 mV (bias, all corners); the transient
  excursion is 0.49-0.63 V, recovering in about 200 ns, and a 100 uA step dips 37-49 mV. The real
  DC load is about 10 uA; a stiffer VBQ at LO harmonics is the quad's MIM's job.
- Sinking 1 mA within a 1 mA own-current budget needs a class-AB output; a class-A pull-down
  would cost 1.1 mA on its own. The cell uses a replica-controlled NMOS pull-down (idle 0.2 mA).
- bias_vce_max_v is taken from the model's internal junction voltages (VBE - VBC) at the operating
  point with the outputs at 1.5 V; the terminal values differ by the series resistances, well
  under 1 mV at these currents.
- The bench writes three small text traces (step, ring, start-up) into its run folder for the
  datasheet curves; they are build output, not sources.

## VBQ moved under the plan's line

With VBQ on the plan's line, the I/Q quad's VCB at the LO peak read -0.306 V at 3.135 V, -40 C,
ss/wcs (bias, slow_cold; the row's limit is -0.3 V). The feedback divider went from F = 0.483 VBQ
to 0.490 VBQ (Rb 14.56 k to 14.98 k): VBQ is now 2.641 V at tt and 3.3 V, 38.6 mV under the line
(bias block bench, tt), and the quad's VCB at that case -0.266 V (bias, slow_cold). The block
bench's bias_vbq_err_mv now reads about -38 mV by design.
