# dewmix_bias: design notes and failures

All figures are schematic figures from `benches/blocks/bias.sp` run with `tools/blockrun.py`
(corner and `--at` named beside each figure), unless a note says otherwise.

## Design failures (what failed, cause, fix)

- **VBQ latched near VCC** (bias, fast_hot: VBQ = 3.41 V; tt at 3.135 V/85 C: 3.08 V). Cause: the
  Brokaw pair's collectors hung from 30 kOhm resistors (kept there for VCE <= 1.5 V); with its base
  node F pulled high the pair saturated, lost the sign of its output, and the pull-up stayed on.
  Fix: NPN cascodes on the pair with their bases on a divider tap at 0.75 VBQ, so the collectors
  follow VBQ and the pair cannot saturate; the pair's VCE is now about 0.6 V.
- **Start-up stalled** (bias, slow_cold: VBQ stuck at 1.89 V and creeping at nanoamperes 14 us after
  the ramp). Cause: the supply injection into the pair's emitter node lifts it to 0.125 VCC, so the
  pair is starved until F reaches about 1.17 V cold, while the start-up device (base on the mirror
  base line) stopped conducting at F = 0.3 V. Fix: start-up base moved to the IREF node; it now pulls
  the amplifier output down until F is about 1.0-1.1 V, and is 0.3 V off in operation. Start-up
  settles at the end of the 1 us ramp at every corner.
- **Beta-helper VCE too close to the limit** (bias, fast_hot: 1.459 V). Cause: collector resistor of 60 kOhm
  dropped only 1.2 VBN. Fix: 69.4 kOhm; now 1.29 V (bias, fast_hot).
- **VBQ rang** with a 0.34 pF Miller capacitor (scratch loop-break copy of the cell, fast_hot, -1 mA
  load: phase margin 45 deg; bias at fast_hot: 43 % swing past the settled value on a 100 uA step).
  Cause: compensation cut too far in search of a faster loop. Fix: 1.0 pF with 330 Ohm in series:
  phase margin 80-86 deg at tt, slow_cold and fast_hot with 0 and +-1 mA loads (same scratch copy,
  not kept), ring 0.13-0.25 % (bias, all corners).
- **VBQ temperature slope too shallow** in the first cut (bias, tt at 3.465 V/-40 C: -14 mV; at
  3.135 V/85 C: +13 mV, i.e. -0.82 mV/K). Cause: too much PTAT weight for the pair's VBE slope at
  20 uA (-0.99 mV/K). Fix: R2 || Rd from 4.35 k to 3.6 k and the divider gain from 2.00 to 2.07.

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
