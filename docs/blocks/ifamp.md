# dewmix_ifamp: design notes and failures

All figures are schematic figures from the block benches (`benches/blocks/ifamp.sp`,
`ifamp_loop.sp`, `ifamp_lin.sp`), run by `tools/blockrun.py`; the corner is named beside each.
"Cold high" is `--corner tt --at vdd=3.465,temp=-40`; "slow hot" is `--corner slow_cold --at temp=85`;
"fast cold" is `--corner fast_hot --at temp=-40`.

## Failures, causes and fixes

- **No room for the tail (found by hand, before the first run).** Rf ties the input node to the
  output at DC, so the tail sits at V(OUT) - VBE1 - VBE2: 0.2 V at 3.135 V, -40 C with the output at
  2.05 V. Fix: 2.2 k rppd from VCC into each input node (R_UP). Its current flows on through Rf, so
  the input sits s = D Rf / (Rf + R_UP) = 0.35 V above the output. This is a level shift in the loop
  set by a resistor ratio. Q1's collector could not sit under the cascode: Q1 and Q3 would share
  one VBE between them. It takes a 335 ohm resistor to a decoupled node instead.
- **Z_in 59 ohm at 100 MHz with Nx=6 in the pair (ifamp, tt).** npn13G2's emitter resistance
  (28.5 ohm / Nx) is as large as 1/gm at 2.5 mA, so gm was 40 % below the 1/gm estimate. Fix: Q2 and
  Q3 Nx=10, Q1 Nx=2 at 0.6 mA. Result: 53 ohm at tt.
- **Phase margin 35 deg differential, 6.5-7.5 dB closed-loop peaking near 10 GHz (ifamp_loop,
  ifamp, tt, no feedback capacitor).** The input node (quad 30 fF + 140 fF MIM bottom plate) and the
  output node give two poles near 4 GHz inside a loop gain of 4.5. Fix: Cf = 18 fF across Rf, which
  gives 71 deg and 0.1 dB of peaking. A larger Cf (40 fF) only reached 51-60 deg and cost 0.5 dB
  at 1.5 GHz, because it moves the crossover up into the Q1-Q2 pole (~25 GHz).
- **Reference device at VCE 1.54 V at tt (ifamp).** In a beta-helper mirror, the reference
  collector sits at VBE_H + VBE_R, which reaches 1.85 V cold. Fix: 5 k in its collector (VCE
  0.9-1.2 V).
- **Beta-helper device at VCE 1.72 V (fast_hot), then saturated at 0.14 V (slow hot) after its collector
  resistor was enlarged.** Its current runs from 25 to 36 uA with beta, and a single resistor
  cannot hold both ends. Fix: a diode-connected HBT plus 24 k in its collector (VCE 0.62-1.38 V).
- **Coupling corner 25.4 MHz at cold high, 27.9 MHz at fast cold, with 20-23 pF.** The quad's rsil
  loads fall to 270 ohm at -40 C (230 ohm at bcs) and the MIM falls 10 % at bcs. Fix: 28 pF a side.
  MIM.g limits a MIM device to 5625 um^2, so each side uses 4 x 68 x 68 um. Result: 23.6 MHz at
  fast cold.
- **Output DC at 2.000 V (slow hot) and 2.607 V (fast cold) with the tail set by IT alone.**
  D = I x R_C = 1.0 V moves +-10.5 % with rppd. On top of the +-0.165 V supply, that fills the
  0.6 V window before temperature is counted. Making the tail PTAT flattened the temperature
  drift but widened the process spread: 2.006-2.602 V. Fix: 97 k from VCC into the reference
  emitter, so the tail, and so D, rises about 10 % per volt of supply. The output then moves
  0.9 V per volt, giving 2.05-2.56 V at all six runs. 24 % of the tail now follows VCC/R_V rather
  than IT (see below).

## Not met, or met only in part

- Z_in per side at 100 MHz is 65 ohm in the slow hot run (budget 60 ohm). The hot, slow HBT and
  +10 % rppd lower the loop gain there. The gain at that corner is the highest of all (zt 1054 ohm),
  and the droop is 0.13 dB, so the share budget is not what suffers. The four runs the block is
  judged at give 44-57 ohm.
- Q2 (pair device, not a cascode) runs at VCB -0.22 to -0.35 V, and the tail at -0.35 V
  (slow_cold). The cascode Q3 stays at -0.02 to -0.12 V at DC. At 0.5 V pk differential of output
  swing it reaches about -0.4 V at the peak, and compression is still 0.05 dB (ifamp_lin).
- ifamp_lin at fast_hot reaches 0.49 V pk at the load with the fixed 0.62 mA drive (gain is 1 dB
  lower there). Compression is 0.06 dB.

## For the neighbouring blocks and the plan

- The plan gives Rf ~ 1.1 kOhm. Here Rf is 1.19 k so that the closed-loop v_d/i_d is 1.10 k
  (loop gain 4.5, and R_UP takes a share). The gain-chain factor is ifamp_zt_100m_ohm = 943 ohm
  (tt), against the plan's 0.85 x 1.1 k = 935 ohm.
- Interfaces, Bias distribution: the tail is 76 % from IT (area ratio and degeneration) and 24 % from
  VCC through R_V, a deliberate supply term that keeps the output DC inside 2.0-2.6 V. IT sits at
  1.55-1.86 V.
- dewmix_buf: its comments assume an input near 2.3 V. This amplifier delivers 2.05-2.56 V.
  D = VCC - V(OUT) stays between 0.90 and 1.08 V, which keeps the buffer's VCB and VCE inside
  its own budget.
