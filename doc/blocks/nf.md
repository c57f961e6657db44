# nf: design notes

The noise figure is a two-part .noise estimate, since ngspice has no periodic noise analysis. The
bench holds the quads switched, takes the RF-side noise at 30.1 GHz at the I core's output and the
IF-side noise at 100 MHz at the I output, and measure/noise.py refers both to the source through
the gain of a short transient with the LO running. The method and what it leaves out are in the
header of `benches/nf.sp`.

## Figures

`signoff sim signoff/dewmix.toml nf --corner tt,slow_cold,fast_hot`, with the core extracted and
with `--schematic`:

| corner | extracted core | schematic |
|---|---|---|
| tt | 17.04 dB | 16.51 dB |
| slow_cold | 16.72 dB | 16.16 dB |
| fast_hot | 17.33 dB | 16.81 dB |

The stretch row (18 dB) is met in both views. The breakdown at tt below was read from the tt
run's raw files with measure/noise.py's groups (extracted core). F_DSB = 50.6 is F_RF = 31.0 plus
19.6 from the IF side, with G = 13.58 dB. The schematic reads every share a little lower (the
transconductor's HBTs 17.1, the switches 0.8, the IF side 18.1), and its gain 0.25 dB higher.

| side | source | share of F |
|---|---|---|
| RF | the I transconductor's HBTs (Q2 9.1, Q3 5.8, Q1 4.1) | 19.5 |
| RF | its resistors and MIMs (RE2 3.6, r 3.1, RE1 1.7) | 8.4 |
| RF | the I quad's switches | 2.1 |
| IF | the IF amplifier and buffer (input followers 2.8 each, Rf 1.4 each) | 11.5 |
| IF | the I quad's loads (340 ohm rsil) | 8.1 |
| IF | the bias block | 0.02 |

The transconductor dominates, and within it the mirror output Q2, whose noise reaches ON with
nothing of r to divide it, and the emitter resistors, which the matching needs. A lower figure
would come from the transconductor (less base resistance than Nx=1 gives, at the cost of node
capacitance in the S11 budget) or from larger quad loads (at the cost of headroom).
