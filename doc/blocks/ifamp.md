# dewmix_ifamp: design notes

All figures are schematic figures from the block benches (`benches/blocks/ifamp.sp`,
`ifamp_loop.sp`, `ifamp_lin.sp`), run (when these notes were written) with the project's former block runner; they now run as `signoff sim signoff/dewmix.toml block_ifamp --corner C` (block_ifamp_loop, block_ifamp_lin). The corner is named beside each.
"Cold high" is `--corner tt --at vdd=3.465,temp=-40`; "slow hot" is `--corner slow_cold --at temp=85`;
"fast cold" is `--corner fast_hot --at temp=-40`.

Design failures met on this block, each with cause and fix, are in doc/failures.md.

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
