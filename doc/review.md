# dewmix: review table

The faults found in the plan by reading it before any circuit (the plan review, R1 to R12), and the
cases of the second review of the plan (S1), each with the bench, test or row that shows it closed
and its latest result. Results are schematic figures (no layout is drawn yet) from the run named;
"signoff sim" runs are `signoff sim signoff/dewmix.toml BENCH --corner C`, block benches are
`make blocks` (tools/blockrun.py). A result marked *open* is on signoff/pending.

| # | finding | shown by | latest result |
|---|---|---|---|
| R1 | two meanings of differential current | block benches print in the plan's conventions (i_d = i_P - i_N, v_d/i_d); `make chain` multiplies gm x eta x IF-chain transimpedance x buffer gain and prints it beside conv's gain at typical | `make chain` at tt: 9.108 mS x eta 0.630 x 943.2 ohm x 0.938 = 14.11 dB against conv's 13.87 dB (both channels): 0.25 dB apart (block benches and conv, schematic) |
| R2 | (1/gm + r)/2 read with r in series gives 187 ohm | benches/blocks/gm.sp: gm_zin_re_ohm, gm_id_per_vpin_ms at 30 GHz | Re(Z_in) 97.9 ohm, 9.11 mS at tt; 94.0-102.6 ohm over the corners and both temperature ends; r = 74.5 ohm (re of npn13G2 Nx=1 is 28.5 ohm, so the node is 32 ohm, not 13) |
| R3 | IF current share taken as constant | benches/blocks/ifamp.sp in place (quad loads at its input, buffer and load at its output): ifamp_zt_100m_ohm, ifamp_zt_1g5_ohm, ifamp_zin_*; row if_bw | Z_in 53 ohm at 100 MHz, 54 ohm at 1.5 GHz, droop 0.04 dB (tt); row if_bw 0.25 dB (conv, tt) |
| R4 | s11 and nf could not hold the quads switched | LO pins DC-coupled with 50 ohm rppd to VBQ in dewmix_quad; s11 and nf hold each pair with a floating 0.6 V through the 50 ohm sources and print the split | split 0.99997 at every switch pair (s11, tt); nf prints the same |
| R5 | ifamp_pm had no way to break the loop | FBP/FBN ports; dewmix_ifch brings them out; benches/loop.sp breaks each loop between the amplifier output and FB by double injection, differential and common mode, both channels | row ifamp_pm: 68.8 deg worst, 68.8-70.0 deg over the corners (signoff run); the common-mode loop gain never reaches 1 (gain margin 6.8 dB, loop, tt) |
| R6 | "DC to 1.5 GHz" IF | IF band stated as 25 MHz to 1.5 GHz; benches/blocks/ifamp.sp prints ifamp_f_low_mhz | 14.7 MHz (tt), 18.4 MHz at 3.465 V, -40 C, 23.6 MHz fast at -40 C |
| R7 | stress budgeted at the wrong case | row vce_max at 3.465 V, -40 C and 85 C at each corner (bias bench, `at`); bias echoes the binding device | 1.434 V worst, fast_hot at 85 C, the output buffer's sink (signoff run); the quad at the LO crossing no longer binds |
| R8 | headroom hot not watched | project row headroom_hot (signoff/dewmix.toml), 3.135 V at 85 C | -0.142 V worst, slow_cold (signoff run); headroom cold -0.266 V, slow_cold, after VBQ moved 40 mV under the plan's line (it read -0.306 V on the line) |
| R9 | bias ran one state | benches/bias.sp: LO off (operating point), LO running, LO with RF at -10 dBm, in one transient; the worst of all | as R7 and R8; the -10 dBm state is what bound the buffer's stress (doc/failures.md) |
| R10 | model switched by LO sign alone | the model is not built yet: quad efficiency eta and the coupling high-pass belong in it; benches/blocks/quad.sp already measures eta x R_L | *open*: model not built (signoff/pending) |
| R11 | S11 closed only at typical | row s11 at every corner; gm bench prints gm_c_pin_ff and gm_c_node_ff | pin side 12.9 fF a transconductor plus 8 fF of feed (33.8 fF in all, budget 45 fF; gm, tt); node 5-11 fF; s11 -11.37 dB worst at slow_cold, -12.6 dB at tt (signoff run) |
| R12 | NF from one .noise misses the RF side | benches/nf.sp: two-part estimate (measure/noise.py, tested in tests/test_noise.py), method printed | 19.0-19.5 dB over the corners (signoff run; stretch row, max 18 dB: missed; the I transconductor's Nx=1 diode and mirror dominate) |
| S1 | the IIP3 row can pass without seeing the IF amplifier's distortion | the model is not built yet; its rule (a3 from a compression run of the whole transistor channel, pin to loaded buffer output, at each corner, with the input levels stated and the cubic checked at two of them) stands on signoff/pending with the model. benches/blocks/ifamp_lin.sp runs the IF amplifier and buffer at 0.5 V pk differential at the load | 0.05 dB of compression at 0.5 V pk (ifamp_lin, tt), 0.06 dB at fast_hot: the case's failure (1 dB at 0.15 V pk) does not occur in this design, but the rule stands for the model |
