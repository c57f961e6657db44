# dewmix datasheet

dewmix is an I/Q downconversion mixer for the 26 to 40 GHz receive path of a millimetre-wave radar
sensor, on IHP SG13G2 with npn13G2 HBTs, from a single 3.3 V supply. A single-ended 50 ohm RF input
drives two Gilbert micromixers, I and Q, that share the pin; each quad is switched by one phase of
an external 30 GHz quadrature LO, and each channel has a shunt-feedback IF amplifier and an
emitter-follower buffer with a differential output into 1 kOhm || 200 fF. The RF input needs no
balun or matching network, because each micromixer's input resistance matches the line. A bias
block takes a 100 uA reference current and generates the quads' bias VBQ on chip. A sum loop holds
the I and Q transconductors' DC currents equal, which keeps the I/Q phase error small over
mismatch across an LO band of 26 to 40 GHz and -3 to +3 dBm of drive.

## Block diagram

```
                    IREF (100 uA)
             +----------v----------+
             |     dewmix_bias      |  IGM, IIF, IBUF (100 uA each), VBQ (2.64 V at 3.3 V, 27 C)
             +---------------------+
                        | IGM (2 x 100 uA)
             +---------------------+
             |    dewmix_sumloop    |  steers IGMI against IGMQ from the quads' output common mode
             +---------------------+
   RF  --+--[ gm I ]--[ quad I ]--[ IF amp I ]--[ buffer I ]-- IFIP / IFIN
  50 ohm |             LOIP/LOIN
         +--[ gm Q ]--[ quad Q ]--[ IF amp Q ]--[ buffer Q ]-- IFQP / IFQN
                       LOQP/LOQN
         '---- dewmix_core (drawn) ----'
```

The core (both transconductors, both quads with their loads and LO attenuators) is drawn; the IF
amplifiers, buffers, bias block and sum loop are schematics.

![dewmix_core layout](dewmix_core.png)

## Pins

| pin | direction | DC level (tt) | description |
|---|---|---|---|
| VCC | supply | 3.3 V | supply, 3.135 to 3.465 V |
| GND | supply | 0 V | ground |
| RF | input | 0 V | RF input, 50 ohm, DC-blocked inside |
| LOIP, LOIN | input | 2.64 V (VBQ) | I LO, differential, 50 ohm a side to VBQ through an 8 dB attenuator; driven through an external 2 pF DC block a pin (cap_cmim 36.5 x 36.5 um) |
| LOQP, LOQN | input | 2.64 V (VBQ) | Q LO, lagging the I LO by 90 deg, as LOIP/LOIN; driven through an external 2 pF DC block a pin (cap_cmim 36.5 x 36.5 um) |
| IREF | input | 1.74 V | reference current, 100 uA sourced into the pin |
| IFIP, IFIN | output | 1.44 V | I IF output, differential |
| IFQP, IFQN | output | 1.44 V | Q IF output, differential |

The DC levels come from an operating point of the whole circuit at tt with the RF and LO sources
at rest (extracted core, the conv bench's deck of the signoff run). It draws 24.7 mA there.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| Supply VCC | 3.135 | 3.3 | 3.465 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into IREF | | 100 | | uA |
| RF frequency (input match) | 26 | | 40 | GHz |
| LO frequency | 26 | 30 | 40 | GHz |
| LO drive, available at each LO pin through 50 ohm and a 2 pF DC block a pin (cap_cmim 36.5 x 36.5 um) | -3 | 0 | +3 | dBm |
| IF load, differential | | 1 kOhm \|\| 200 fF | | |
| Supply rise time, 0 V to VCC | 20 | | | us |

A faster supply ramp (100 ns) drives the IF amplifiers' tail HBTs above 1.5 V collector-emitter
as VCC reaches its top, which fails the specification's stress limit.

The LO phases are in exact quadrature in every simulation, so the phase error below comes from the
circuit and its mismatch alone.

## Electrical characteristics

The LO sits at 30 GHz and 0 dBm unless a line says otherwise. Minimum and maximum are taken over the corners tt (3.3 V, 27 C), slow_cold (ss, wcs, 3.135 V,
-40 C) and fast_hot (ff, bcs, 3.465 V, 85 C), and over -40 and 85 C where the row asks for both;
typical is tt. *Extracted* means the drawn core as extracted (capacitance only) with the other
blocks as schematics; *model* means the real-number model with parameters from the extracted
core's block runs at the same corner. The runs are named below the table.

| parameter | conditions | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| Conversion gain, I and Q | RF 30.1 GHz at -30 dBm, IF 100 MHz, pin to load | 13.34 | 14.30 | 15.09 | dB | extracted | signoff run |
| Gain at 1.5 GHz IF against 100 MHz | RF 31.5 GHz | -0.20 | -0.12 | -0.06 | dB | extracted | signoff run |
| IF low corner, -3 dB | chain in place | 14.7 | 14.7 | 15.9 | MHz | extracted | signoff run (model bench) |
| IF high corner, -3 dB | chain in place | 5.62 | 6.57 | 7.58 | GHz | extracted | signoff run (model bench) |
| Two-tone IIP3 | 30.1 and 30.11 GHz, -35 dBm a tone | 5.16 | 5.89 | 7.23 | dBm | model | signoff run |
| Two-tone IIP3 | 30.2 and 30.3 GHz, -30 to -6 dBm a tone, tt | 2.8 | | 6.6 | dBm | extracted | make datasheet |
| Input 1 dB compression | single tone, tt | above -4 | | | dBm | extracted | make datasheet |
| Model gain against the transistors | RF 30.1 GHz at -30 dBm | | 0.028 | 0.030 | dB | model, extracted | signoff run |
| S11 | 26 to 40 GHz, quads held switched | | -10.53 | -10.37 | dB | extracted | signoff run |
| Noise figure, DSB | .noise estimate, quads held switched | 16.3 | 16.6 | 17.0 | dB | extracted | signoff run |
| LO-to-RF isolation | 30 GHz, 0 dBm LO | 103.3 | 107.5 | 114.5 | dB | extracted | signoff run |
| I/Q phase error, nominal | | | 0.003 | 0.003 | deg | extracted | signoff run |
| I/Q phase error, worst of 20 mismatch samples | tt, LO 26 to 40 GHz, -3 to +3 dBm | | 1.48 | 2.50 | deg | extracted | band run |
| Supply power | tt, LO running, LO power excluded | | 81.5 | | mW | extracted | signoff run |
| Least collector-base voltage | 3.135 V, -40 C | -0.25 | | | V | extracted | signoff run |
| Largest collector-emitter voltage | 3.465 V, -40 and 85 C | | | 1.43 | V | extracted | signoff run |
| IF amplifier phase margin | both channels, DM and CM | 71.2 | | | deg | extracted | signoff run |
| VBQ regulator phase margin | 2 pF LO DC blocks | 71.3 | | | deg | extracted | signoff run |
| Sum loop phase margin | broken at both outputs | 91.3 | | | deg | extracted | signoff run |

Larger LO DC blocks lower the VBQ regulator's phase margin; with 100 pF or 1 nF blocks it fails the
specification's 45 deg.

Runs:
- *signoff run*: `signoff run signoff/dewmix.toml` of 21 December 2026 at 06:19. Every row of this
  mode passed; the verdict was open only on the quadrature-RF mode's rows, which are not built yet.
- *band run*: `make band` of 21 December 2026, conv over the 20-sample mismatch set at tt at the
  corners of the LO's band and drive (section LO band below).
- *band sweep*: `make band-sweep` (tools/band.py --sweep) of 21 December 2026, the nominal conv and
  conv_qrf runs at tt, 27 C, with the LO from 26 to 40 GHz in 2 GHz steps at 0 dBm, and from -3 to
  +3 dBm at 30 and 40 GHz; the plot below comes from it.
- *make datasheet*: `make datasheet` (tools/datasheet.py), which runs the model and s11 benches at the
  three corners, then level sweeps of the whole channel and of the model at tt. The plots below
  come from this run.

### Mismatch

Over the 20-sample mismatch set at tt (conv, extracted, signoff run):

| figure | mean | standard deviation | least | largest | unit |
|---|---|---|---|---|---|
| Conversion gain, I | 14.21 | 0.24 | 13.68 | 14.55 | dB |
| Conversion gain, Q | 14.25 | 0.23 | 13.70 | 14.76 | dB |
| Q gain less I gain | 0.04 | 0.20 | -0.36 | 0.36 | dB |
| Q phase less I phase | 89.79 | 0.70 | 88.56 | 91.48 | deg |
| I/Q phase error | 0.59 | 0.41 | 0.12 | 1.48 | deg |
| LO-to-RF isolation | | | 78.5 | 107.1 | dB |

### LO band

The same set at the corners of the LO's band and drive (band run, extracted core). Each figure is
the worst of the 20 samples; the LO drive is the power available at each LO pin.

| LO | drive | I/Q phase error | I/Q gain difference | least gain | least LO-to-RF isolation |
|---|---|---|---|---|---|
| 26 GHz | -3 dBm | 1.33 deg | 0.54 dB | 12.98 dB | 77.6 dB |
| 26 GHz | +3 dBm | 1.46 deg | 0.37 dB | 14.04 dB | 82.5 dB |
| 30 GHz | 0 dBm | 1.48 deg | 0.36 dB | 13.68 dB | 78.5 dB |
| 40 GHz | -3 dBm | 1.65 deg | 0.55 dB | 12.66 dB | 73.7 dB |
| 40 GHz | +3 dBm | 2.50 deg | 0.38 dB | 13.64 dB | 78.2 dB |

Across the band without mismatch (band sweep, both modes, tt, 27 C), the gain of `dewmix` falls
0.28 dB from 26 to 40 GHz of LO and its isolation from 109.3 to 104.2 dB, while its I/Q phase error
stays under 0.01 deg, because its quadrature comes from the LO. The quadrature-RF mode takes its
quadrature from the coupler, so its phase error and I/Q gain difference follow the coupler's own
response (its section below). In both modes the drive moves the gain and not the phase.

![LO band, both modes](datasheet_band.png)

## Curves

Conversion gain against IF frequency at the three corners. The lines multiply the core's
conversion transconductance (a transient of the extracted core loaded by the IF amplifiers) by the
IF chain's transimpedance (an AC run in place); the markers are the whole circuit's conv run.

![conversion gain against IF](datasheet_gain_if.png)

S11 against frequency, the quads held switched:

![S11](datasheet_s11.png)

Gain against input level at tt, on the transistors and in the model. The model's cubic comes from
the transistors' compression at -16 and -10 dBm against -30 dBm; the gain falls 0.98 dB by -4 dBm.

![compression](datasheet_compression.png)

Two-tone output and third-order product against input level at tt. The transistors' tones are
30.2 and 30.3 GHz, 100 MHz apart so that a 10 ns window holds every product (the plot shows the
one at 100 MHz IF); the model's are 30.1 and 30.11 GHz, as its testbench measures IIP3. At the lowest
levels the transistors' third-order product rises with a slope under 3 and reads IIP3 3 dB under
the model's (2.8 dBm at -30 dBm a tone), while single-tone compression and the model agree; a
second-order path through the tones' 100 MHz beat would do this, but its source has not been
traced. The first drawing read 6.2 to 8.0 dBm here, with r 62.4 ohm.

![two-tone intermodulation](datasheet_im3.png)

## Quadrature-RF mode

In the quadrature-RF mode (`dewmix_qrf`) an on-chip lumped 90-degree coupler splits the RF input
ahead of the transconductors, and one differential LO switches both quads in phase. The blocks
behind the coupler are those of `dewmix`; the qrf core differs only in its RF and LO wiring. The
coupler is drawn and sits under the qrf core, its TI and TQ feeds ending on the core's RF pins; its
cell models the loops and the drawn feeds as equations of their geometry, since the kit has no
inductor model and sign-off cannot extract the loops. The LO match is a schematic with the same
loop model.

![dewmix_hybrid layout](dewmix_hybrid.png)

| pin | direction | DC level (tt) | description |
|---|---|---|---|
| VCC, GND | supply | 3.3 V, 0 V | as in dewmix |
| RF | input | 0 V | RF input, 50 ohm, into the coupler |
| LOP, LON | input | 2.64 V (VBQ) | LO, differential, 50 ohm a side through an L-section match onto both quads' attenuators; driven through an external 2 pF DC block a pin (cap_cmim 36.5 x 36.5 um) |
| IREF | input | 1.74 V | reference current, 100 uA sourced into the pin |
| IFIP, IFIN, IFQP, IFQN | output | 1.44 V | I and Q IF outputs, differential; Q leads I by 90 deg for RF above the LO |

The DC levels are those of `dewmix`, whose DC circuit this mode shares. Electrical
characteristics over the corners, with the LO at 30 GHz and 0 dBm unless a line says otherwise.
*Extracted* means the qrf core as extracted with the coupler, LO match and other blocks as
schematics; *EM* is the solve of the drawn coupler.

| parameter | conditions | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| Conversion gain, I and Q | RF 30.1 GHz at -30 dBm | 11.02 | 12.36 | 13.51 | dB | extracted | CI signoff run |
| Gain at 1.5 GHz IF against 100 MHz | RF 31.5 GHz | | | 0.37 | dB (size) | extracted | CI signoff run |
| Two-tone IIP3 | 30.1 and 30.11 GHz, -35 dBm a tone | 5.38 | 6.16 | 6.78 | dBm | model | CI signoff run |
| Model gain against the transistors | RF 30.1 GHz at -30 dBm | | 0.061 | 0.061 | dB | model, extracted | CI signoff run |
| S11 | 26 to 40 GHz, quads held switched | | | -16.86 | dB | extracted | CI signoff run |
| Noise figure, DSB | .noise estimate, quads held switched | 17.60 | | 17.93 | dB | extracted | CI signoff run |
| LO-to-RF isolation | | 98.5 | | 103.7 | dB | extracted | CI signoff run |
| I/Q phase error, nominal | | 0.06 | | 0.29 | deg | extracted | CI signoff run |
| I/Q phase error, worst of 20 mismatch samples | tt | | | 1.61 | deg | extracted | CI signoff run |
| I/Q phase error, nominal | LO 26 / 34 / 40 GHz, 0 dBm, tt | | | 1.00 / 0.40 / 3.82 | deg | extracted | band sweep |
| Q gain less I gain, nominal | LO 26 / 30 / 40 GHz, 0 dBm, tt | | | -0.99 / +0.11 / +1.37 | dB | extracted | band sweep |
| Coupler quadrature error | 30.1 GHz, into the transconductors | -0.78 | -0.34 | 0.83 | deg | schematic | block_hybrid |
| Coupler amplitude balance | 30.1 GHz | -0.33 | -0.02 | 0.30 | dB | schematic | block_hybrid |
| Coupler excess loss | 30.1 GHz | 0.66 | 0.85 | 1.10 | dB | schematic | block_hybrid |
| Coupler quadrature error | 30.1 GHz, ISO in 50 ohm, TI and TQ in 100 ohm, tt | | -11.24 | | deg | EM | em run |
| LO port return loss | 30 GHz | 19.3 | 27.2 | | dB | extracted core, schematic match | block_lo_match |
| LO swing at each quad's bases | 0 dBm available a side | 0.0815 | 0.0855 | 0.0890 | V pk | extracted core, schematic match | block_lo_match |

Runs:
- *CI signoff run*: the spec phase of `signoff run signoff/dewmix.toml` in `bash .ci/run` on a fresh
  clone of 764978a, 21 December 2026. Every row of both modes passed.
- *block_hybrid*: `signoff sim signoff/dewmix.toml block_hybrid` at the three corners, each also at
  -40 and 85 C, on the coupler as drawn (the cell with its feeds).
- *block_lo_match*: the same bench of the LO match at the three corners, on the qrf core as extracted
  before the coupler was drawn.
- *band sweep* and *em run*: as named above and in the section below.

With the LO away from 30 GHz the mode follows its coupler: the I/Q gain difference grows to
+1.37 dB at 40 GHz and -0.99 dB at 26 GHz, and the phase error to 3.82 deg at 40 GHz (band sweep,
nominal, tt). The drive moves the gain (8.26 dB at 40 GHz and -3 dBm) and not the phase. The
mismatch set was not run across the band in this mode.

### The coupler in EM

`make em` solves the drawn coupler with Palace (the kit's open EM flow, four MPI ranks, a 4 um mesh
at the metal edges, surface-impedance conductors, which read Q 18 to 30 % high) in two models: the
coupler with its ports at the RF pad, at TI and TQ (the qrf core's RF pins) and at ISO in place of
its resistor, and the four loops alone. It took 39.6 minutes and 4.9 GB. The figures are held
against the cell's model in ngspice with the same ports, at tt and 27 C:

| figure | EM | model |
|---|---|---|
| pair's loops, L at 5 GHz | 281.9 / 286.2 pH | 332.3 pH |
| pair's loops, Q at 30.1 GHz | 21.3 / 20.2 | 16.6 / 15.5 |
| tails, L | 94.8 pH | 116.4 pH |
| pair's coupling k | 0.731 | 0.707 |
| TQ against TI less 90 deg, 26 / 30.1 / 40 GHz | -12.12 / -11.24 / -11.24 deg | -0.57 / -0.56 / +0.14 deg |
| TQ over TI, 26 / 30.1 / 40 GHz | +0.15 / +1.43 / +3.65 dB | -1.32 / -0.07 / +1.46 dB |
| excess loss, 30.1 GHz | 1.58 dB | 0.84 dB |
| S11, 30.1 / 40 GHz | -14.0 / -11.3 dB | -20.6 / -16.6 dB |

The drawn coupler misses its budget (90 +- 1 deg and 0.5 dB at 30.1 GHz) in EM. The current-sheet
inductance that the cell uses reads 15 to 20 % high for one gapped turn, and the cell puts the
loops' capacitance to substrate on an ideal ground, while the drawing's substrate is lossy and tied
at two points; together these account for about 7 deg, and the rest is not found. Until the coupler
is redesigned and its EM agrees, the quadrature-RF mode's figures above hold for the cell's model
and not for the drawing.

## Behavioural model

`model/dewmix_model.sv` is a real-number SystemVerilog model that runs in Verilator and Icarus
Verilog. The incident RF wave sets the pin voltage (T_IN), a cubic transconductor (A1, A3) turns it
into current, each quad multiplies it by the sign of its own LO with efficiency ETA, and each IF
chain applies the coupling high-pass (F_HP), one pole (F_P), the IF amplifier's transimpedance (ZT)
and the buffer's gain (G_BUF). The Q branch carries its gain (GQ) and phase (PHQ_DEG) against I.
The model bench (`signoff sim signoff/dewmix.toml model`) writes one parameter set a corner from
block runs of the extracted core; these are the sets of the signoff run:

| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| T_IN | 0.9724 | 0.9968 | 0.9579 | |
| A1 | 10.049 | 9.531 | 10.345 | mS |
| A3/A1 (4k/3) | -3.624 | -2.536 | -4.426 | 1/V^2 |
| ETA | 0.9159 | 0.9186 | 0.9080 | |
| GQ | -0.004 | -0.001 | -0.002 | dB |
| PHQ_DEG | -0.017 | 0.013 | -0.027 | deg |
| F_HP | 14.68 | 14.78 | 15.88 | MHz |
| F_P | 6.57 | 5.62 | 7.58 | GHz |
| ZT | 952 | 1050 | 849 | ohm |
| G_BUF | 0.938 | 0.936 | 0.940 | |

In the quadrature-RF mode the same model takes the coupler as its input stage (COUPLER = 1): each
transconductor sees its own branch of the incident wave a, v_I = G_TI (cos(PH_TI) a - sin(PH_TI) â)
and likewise v_Q with G_TQ and PH_TQ, where â is the wave's quadrature companion, so that every
tone turns by the branch's own phase. Both quads then share one LO. The model_qrf bench takes the
branch gains and phases from an AC run of the coupler into the transconductors at 30.1 GHz, and the
rest from block runs of the qrf netlists (CI signoff run):

| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| G_TI / PH_TI | -0.99 / -146.0 | -0.98 / -151.4 | -0.92 / -140.5 | dB / deg |
| G_TQ / PH_TQ | -0.96 / -56.0 | -0.55 / -61.5 | -1.28 / -50.6 | dB / deg |
| A1 | 10.058 | 9.540 | 10.353 | mS |
| ETA | 0.825 | 0.828 | 0.813 | |
| ZT | 952 | 1050 | 849 | ohm |
| model gain I / Q | 12.37 / 12.41 | 13.02 / 13.46 | 11.32 / 10.96 | dB |
| conv_qrf gain I / Q | 12.36 / 12.47 | 13.01 / 13.51 | 11.31 / 11.02 | dB |
| IIP3 | 6.16 | 6.78 | 5.38 | dBm |

ETA is lower than in `dewmix` because each quad takes half the LO power. The coupler's phase moves
about 0.04 deg across the two IIP3 tones 10 MHz apart, which the model leaves out.

## Not simulated

- The RF feed's inductance. Extraction is capacitance only, and the feeds from the pads to the
  core are estimated wire capacitances; a bond wire or a long RF line adds series inductance that
  moves S11.
- Periodic noise. ngspice has no periodic noise analysis, and its devices are silent in
  transient. The noise figure is an estimate from .noise with the quads held switched (an IF-side
  and an RF-side part, the method printed beside the figure).
- Mismatch at the slow and fast corners. The mismatch set runs at tt only.
- LO frequencies other than 30 GHz and drives other than 0 dBm, except in the band run's
  conversion runs at tt (phase, gain and isolation above). S11, noise, compression and the
  corners are taken with the LO at 30 GHz and 0 dBm.
- Wiring resistance. Extraction is capacitance only; the core's wiring is drawn so that its
  resistance stays under 2 ohm on the RF path and 3 ohm elsewhere, and a run with resistance
  extracted moved the gain by 0.28 dB and S11 by 0.4 dB (the review table, D1).
- The IF amplifiers, buffers and bias block as drawn: they stay schematics, with estimated wire
  loads.
- The coupler as drawn, in the rows. The quadrature-RF mode's rows simulate the coupler's cell
  (its loops and feeds as equations of the drawn geometry), which the EM solve contradicts (section
  The coupler in EM). The EM was solved at tt only, and the LO match's loop was not solved.
