# dewmix

dewmix is an I/Q downconversion mixer for the 26 to 40 GHz receive path of a millimetre-wave radar
sensor, on IHP SG13G2 with npn13G2 HBTs at 3.3 V (3.135 to 3.465 V, -40 to 85 C). A single-ended RF
input drives two Gilbert micromixers, I and Q, against an external 30 GHz quadrature LO; each channel
gives a differential IF output (25 MHz to 1.5 GHz) into 1 kOhm || 200 fF. Its main figure is 8 dB
of conversion gain with 1.5 GHz of IF bandwidth.

**What sets it apart.** The RF input needs no balun and no LC match: each transconductor is a
micromixer (a common-base HBT drives one phase, a diode-connected HBT and its cascoded mirror the
other), whose input resistance r + (1/gm + re)/2 matches the line, with the series r after the DC
block carrying no DC, so the 3.3 V stack loses nothing to it. The quad bias VBQ is generated to
track the supply (+0.25 V/V) and fall about 1 mV/K, which keeps the micromixer, quad and load stack
biased at 3.135 V cold and every HBT under 1.5 V of collector-emitter stress at 3.465 V. Each quad
takes its LO through an 8 dB resistive attenuator (50 ohm at the pin): at full swing the emitter
pair slews at every LO crossing and the conversion phase follows the pair's current, which
mismatch spreads, so the attenuated LO is what holds the I/Q phase error over the mismatch set.
The phase's pull by the current grows with the LO's frequency and drive, so a sum loop
(`dewmix_sumloop`) holds the I and Q transconductors' summed quad currents equal: it senses each
quad's output common mode and steers the bias block's two 100 uA lines between the two
transconductors. That keeps the I/Q phase error over the mismatch set within 2.5 deg from 26 to
40 GHz of LO and -3 to +3 dBm of drive.

```
            IREF (bench, 100 uA)
        +-----v------+  BGI BGQ  +----------------+  IGMI IGMQ (the transconductors' bias pins)
        | dewmix_bias |----------| dewmix_sumloop |---------------+   <- senses OI, OQ (common mode)
        +------------+           +----------------+               |
              |  VBQ (sense VS)   IIFI IIFQ   IBUFI IBUFQ            |
 RF --+-||-r-[dewmix_gm I]--i_d--[dewmix_quad I]--OI--[dewmix_ifamp I]--[dewmix_buf I]--IFI -> 1k||200f
 50R  |                                ^ LOI (DC-coupled, 8 dB attenuator to VBQ)  ^FBI (feedback break)
      +-||-r-[dewmix_gm Q]--i_d--[dewmix_quad Q]--OQ--[dewmix_ifamp Q]--[dewmix_buf Q]--IFQ -> 1k||200f
                                       ^ LOQ                                       ^FBQ
        '------------- dewmix_core (drawn) ------------'
```
The datasheet is [doc/datasheet.md](doc/datasheet.md): pins, operating conditions, electrical
characteristics over the corners, the mismatch spread, the main curves and the behavioural model's
parameters.

The core, drawn by `layout/dewmix_core.py` (262 x 176 um; I and Q mirrored about the RF feed,
DRC-clean and LVS-matched in `signoff/dewmix_core.toml`). Its wiring keeps every signal net's
series resistance within 2 ohm on the RF path and 3 ohm elsewhere at 9 ohm a via cut (the RF
path reads 1.06 ohm), with via arrays sized for it and the RF tee and LO lines on TopMetal2;
`make layout` prints each net's estimate and stops on a net over budget or on unequal LO lines.

![dewmix_core layout](doc/dewmix_core.png)

## Results

The figures below come from `signoff run signoff/dewmix.toml` of 21 December 2026 at 06:19 on the
**extracted core** (capacitance only), with the bias block, the sum loop, the IF amplifiers and the
buffers as schematics. Every row of `dewmix` passed; the verdict was SIGNOFF OPEN because rows of the
quadrature-RF mode (qrf_*) were pending then. The spec phase of the signoff run in a CI run on a fresh
clone of 764978a gave the same figures for every row of this table, row for row, and met every row
of both modes (that run's faults check failed on the coupler's stale patch, since regenerated); the
quadrature-RF mode's results follow in its section.
Rows iip3, model_gain and cubic_fit come from the real-number model, whose parameters the model
bench takes from block runs of the same netlists at each corner. The corners are tt (3.3 V, 27 C),
slow_cold (ss, wcs, 3.135 V, -40 C) and fast_hot (ff, bcs, 3.465 V, 85 C), each with the rows' own
supply and temperature points. The schematic column is `signoff sim signoff/dewmix.toml conv s11
nf bias loop startup currents quad_phase --schematic` of the same day on the same cells, whose core
then has no wiring at all. Sample numbers of the schematic and the extracted netlists do not name
the same draws.

| row | figure | limit | extracted: worst | where | range | schematic: worst | status |
|---|---|---|---|---|---|---|---|
| cg_i / cg_q | conv.cg_i_db / cg_q_db | >= 8 dB | 13.48 / 13.48 dB | fast_hot | 13.48-14.69 dB | 13.93 dB | met |
| function_tt | conv.cg_min_db | >= 8 dB | 14.30 dB | tt | | 14.68 dB | met |
| function | conv.cg_min_db, each corner at -40 and 85 C | >= 8 dB | 13.34 dB | slow_cold at 85 C | 13.34-15.09 dB | 13.85 dB | met |
| if_bw | conv.bw_dev_db (1.5 GHz against 100 MHz IF) | <= 3 dB | 0.201 dB | slow_cold | 0.057-0.201 dB | 0.199 dB | met |
| phase_err | conv.phase_err_deg | <= 3 deg | 0.003 deg | fast_hot | | 0.004 deg | met |
| phase_err_mc | conv.phase_err_deg, 20 mismatch samples at tt | <= 3 deg | 1.48 deg | sample 17 | 0.12-1.48 deg | 1.82 deg | met |
| lo_rf_iso | conv.lo_rf_iso_db | >= 40 dB | 103.3 dB | slow_cold | 103.3-114.5 dB | 164 dB | met |
| lo_rf_iso_mc | conv.lo_rf_iso_db, 20 mismatch samples | >= 40 dB | 78.5 dB | sample 4 | 78.5-107.1 dB | 80.9 dB | met |
| s11 | s11.s11_max_db, 26-40 GHz, quads held | <= -8 dB | -10.37 dB | fast_hot, 40 GHz | -10.53 to -10.37 dB | -17.2 dB | met |
| s11_stretch | as s11 | <= -10 dB | -10.37 dB | fast_hot | | -17.2 dB | met (stretch) |
| nf_stretch | nf.nf_dsb_db, two-part .noise estimate | <= 18 dB | 16.97 dB | fast_hot | 16.30-16.97 dB | 16.43 dB | met (stretch) |
| headroom | bias.vcb_min_v at 3.135 V, -40 C | >= -0.3 V | -0.252 V | slow_cold | | -0.251 V | met |
| headroom_hot | bias.vcb_min_v at 3.135 V, 85 C (project row) | >= -0.3 V | -0.081 V | slow_cold | -0.081 to -0.075 V | -0.085 V | met |
| vce_max | bias.vce_max_v at 3.465 V, -40 and 85 C | <= 1.5 V | 1.433 V | fast_hot at 85 C | 1.319-1.433 V | 1.446 V | met |
| power | bias.p_mw, LO running, LO excluded | <= 120 mW | 81.5 mW | tt | | 81.5 mW | met |
| ifamp_pm | loop.pm_deg, both channels, differential and common mode | >= 45 deg | 71.2 deg | slow_cold | 71.2-72.8 deg | 70.7 deg | met |
| vbq_pm | loop.vbq_pm_deg, broken at the sense port VS, 2 pF LO DC blocks | >= 45 deg | 71.3 deg | fast_hot | 71.3-79.7 deg | 71.5 deg | met |
| vbq_startup | startup.vbq_err_mv, each corner at -40 and 85 C | <= 20 mV | 0.005 mV | slow_cold at 85 C | | 0.005 mV | met |
| sum_pm | loop.sum_pm_deg, the sum loop broken at both outputs (project row) | >= 45 deg | 91.3 deg | tt | 91.3-93.3 deg | 91.4 deg | met |
| phase_hold | quad_phase.qp_ib_step_deg, LO 40 GHz at +3 dBm, -5 uA into IGMQ (project row) | <= 0.5 deg | 0.173 deg | fast_hot | 0.118-0.173 deg | 0.173 deg | met |
| gm_sum_spread | currents.sum_iq_pct, sigma over 20 samples (project row) | <= 8 % | 0.51 % | tt | | 0.82 % | met |
| core_gm | core_gm.gc_min_ms, the core alone (signoff/dewmix_core.toml) | >= 1.5 mS | 2.11 mS | slow_cold | 2.11-2.31 mS | | met |
| iip3 | model.iip3_dbm, two tones 30.1 and 30.11 GHz (model) | >= -8 dBm | 5.16 dBm | fast_hot | 5.16-7.23 dBm | not run | met |
| model_gain | model.cg_err_db, \|model - conv\| at 30.1 GHz, -30 dBm | <= 0.5 dB | 0.030 dB | slow_cold | 0.026-0.030 dB | not run | met |
| cubic_fit | model.cubic_spread_pct, the cubic read at -16 and -10 dBm (project row) | <= 25 % | 5.7 % | slow_cold | 2.3-5.7 % | not run | met |
| qrf_* | the quadrature-RF mode's rows | | | | | | met (section below) |

Rows vbq_pm and vce_max hold with each LO pin driven through a 2 pF DC block (cap_cmim
36.5 x 36.5 um) and a supply that rises from 0 V to VCC in 20 us or longer. The datasheet's
operating conditions give both, and what fails without them.

Extraction costs about 0.4 dB of gain and brings LO-to-RF isolation from the schematic's numerical
residue down to a real 103 dB. S11 loses most, since the drawn RF tee, DC-block plates and node
wiring hold pin-side capacitance that the schematic lacks; r and the DC block are set on the
extracted core for the best worst corner. The I/Q gain difference over the mismatch set is 0.36 dB
at worst (extracted core).

**Wiring resistance.** Sign-off extracts capacitance only. A scratch run with `parasitics = "rc"`
on the drawn core (before the sum loop, which touches no net of the core) read 14.01 dB of gain
against 14.28 dB at tt, S11 -10.86 against -10.45 dB at slow_cold, 84.1 against 108.0 dB of
isolation at tt, and 2.26 and 1.37 deg on the two worst mismatch samples against 2.47 and 1.45 deg
(doc/design_review.rst, D1).

### The LO band

`make band` runs conv over the 20-sample mismatch set at tt at each corner of the LO's band and
drive, one folder a point (about 105 runs, 26 minutes on 6 cores). The run of 21 December 2026
(extracted core, the design above):

| LO | drive | worst phase error of 20 | worst I/Q gain difference | least gain | least LO-RF isolation |
|---|---|---|---|---|---|
| 26 GHz | -3 dBm | 1.33 deg | 0.54 dB | 12.98 dB | 77.6 dB |
| 26 GHz | +3 dBm | 1.46 deg | 0.37 dB | 14.04 dB | 82.5 dB |
| 40 GHz | -3 dBm | 1.65 deg | 0.55 dB | 12.66 dB | 73.7 dB |
| 40 GHz | +3 dBm | 2.50 deg | 0.38 dB | 13.64 dB | 78.2 dB |
| 30 GHz | 0 dBm | 1.48 deg | 0.36 dB | 13.68 dB | 78.5 dB |

Before the sum loop the same points read 2.08, 2.50, 3.07, 4.07 and 2.56 deg (first drawing). The
budget is 3 deg at every point and 2 deg at 30 GHz, 0 dBm.

CPU time of each bench in the `signoff run` of `bash .ci/run` on a fresh clone of 1a4e5c2, on this
8-core machine (one thread a run, eight runs at a time), read from each run folder's file times; the
model benches print their own. Runs that share the cores read longer than a run alone, and this
machine reads the same runs about 2.3 times dearer than the one where the earlier figures (conv at
1.36 CPU-minutes a run, model at 12.7 for three corners) were taken.

| bench | runs | CPU-minutes |
|---|---|---|
| conv | 29 (the mismatch set, three corners at -40 and 85 C) | 90.3 (3.11 a run) |
| conv_qrf | 29 (as conv) | 76.0 (2.62 a run) |
| bias | 13 | 6.5 |
| startup | 6 | 5.0 |
| nf / nf_qrf | 3 / 3 | 3.0 / 2.5 |
| quad_phase | 3 (row phase_hold, LO at 40 GHz) | 2.8 |
| loop | 3 | 0.6 |
| currents | 20 | 0.5 |
| s11 / s11_qrf | 3 / 3 | 0.2 / 0.2 |
| model | 3 (block runs, compression at three levels, conv, the model in Verilator and Icarus) | 31.2 (9.5 tt, 11.5 slow_cold, 10.3 fast_hot) |
| model_qrf | 3 (the coupler's AC run, block runs, compression at -10 dBm, conv_qrf, the model) | 19.5 (5.7 tt, 7.0 slow_cold, 6.9 fast_hot) |

| phase of `bash .ci/run` | wall |
|---|---|
| set-up | 6 s |
| unit tests (four at a time) | 306 s (230 passed) |
| `signoff run signoff/dewmix.toml` | 3037 s (spec 2001 s, faults 1034 s: headroom at its points, the model fault rerunning the model bench at the three corners, the coupler fault one conv_qrf run) |
| `signoff run signoff/dewmix_core.toml` (DRC, LVS, core_gm, layout fault) | 33 s |
| `signoff run signoff/dewmix_core_qrf.toml` (DRC, LVS, core_qrf_gm) | 21 s |
| `signoff run signoff/dewmix_hybrid.toml` (DRC; LVS, extraction and its row pending) | 14 s |
| whole run | 57m2.280s of wall time, 275m51.983s of CPU time (user) |

`bash .ci/run` on a fresh clone of 1a4e5c2 with a copy of the shared documents beside it, an empty
HOME and CI=true: SIGNOFF PASS dewmix: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals; SIGNOFF PASS dewmix_core: 6 passed; not applicable: lef, rebuilt, goals; SIGNOFF PASS dewmix_core_qrf: 5 passed; not applicable: lef, rebuilt, goals, faults; SIGNOFF OPEN dewmix_hybrid (not signed off): 2 passed; open: lvs, pex, spec; not applicable: lef, rebuilt, goals, faults. It is over the 30 minutes that CI aims at on this machine; the
spec phase alone takes 33 minutes here, and the two model benches together take 50.7
CPU-minutes against their budget of 25 (signoff/pending, model-cpu). The figures of `dewmix` were
those of the 06:19 run, row for row, and the quadrature-RF mode's are those of its section below.

## Quadrature-RF mode (dewmix_qrf)

`dewmix_qrf` is a second top level on the same blocks. The RF pin feeds a lumped 3 dB 90-degree
coupler on chip (`dewmix_hybrid`: two stacked one-turn loops with MIMs, 50 ohm in, 100 ohm out, the
isolated port in 50 ohm rppd), whose through port drives the I transconductor and whose coupled
port, 90 deg ahead, drives the Q one. One differential LO (LOP, LON) then switches both quads in
phase, through an L-section a side (a shunt MIM and a one-turn TopMetal2 loop) that brings the two
quads' attenuators, 25 ohm in parallel, back to 50 ohm. No quadrature LO generator is needed
upstream. The core (`dewmix_core_qrf`) is drawn by the same code as `dewmix_core`, with RFI and RFQ
apart and the LO split drawn, so extraction holds every feed that sets the quadrature. The coupler
and the LO match are schematics with the project's loop model, since the kit has no inductor model.

```
 RF --[dewmix_hybrid]--TI (100 ohm)--RFI-[gm I]--[quad I]--OI--[IF amp I]--[buffer I]-- IFIP/IFIN
 50R      |     '------TQ (100 ohm)--RFQ-[gm Q]--[quad Q]--OQ--[IF amp Q]--[buffer Q]-- IFQP/IFQN
          isolated: 50 ohm rppd           ^ LOP/LON, both quads in phase (LO match, drawn split)
          '-- dewmix_core_qrf (drawn): RFI and RFQ apart, their feeds and the LO split --'
 bias, sum loop and IF chains as in dewmix
```

The coupler is drawn (`layout/dewmix_hybrid.py`, 333.6 x 233 um, placed under the qrf core with its
TI and TQ feeds ending on RFI and RFQ) and DRC-clean in `signoff/dewmix_hybrid.toml`. Sign-off can
neither compare it with its schematic nor extract it, since its loops are metal paths that Magic
joins and its model is written in L, K, R and C elements, so those items stand on
`signoff/pending` with their reasons, and `make layout` checks the drawing's connections itself.
The cell models the drawn RF feed and the two branches' hairpins as equations of their geometry.

![dewmix_hybrid layout](doc/dewmix_hybrid.png)

Results from the spec phase of the `signoff run` in the CI run on a fresh clone of 764978a (the qrf
core extracted, the coupler with its drawn feeds, the LO match, bias, sum loop and IF chains as
schematics):

| row | figure | limit | worst | where | range | status |
|---|---|---|---|---|---|---|
| qrf_cg_i / qrf_cg_q | conv_qrf.cg_i_db / cg_q_db | >= 8 dB | 11.31 / 11.02 dB | fast_hot | 11.02-13.51 dB | met |
| qrf_function_tt | conv_qrf.cg_min_db | >= 8 dB | 12.36 dB | tt | | met |
| qrf_function | conv_qrf.cg_min_db, each corner at -40 and 85 C | >= 8 dB | 11.02 dB | fast_hot at 85 C | 11.02-13.06 dB | met |
| qrf_if_bw | conv_qrf.bw_dev_db | <= 3 dB | 0.37 dB | slow_cold | 0.22-0.37 dB | met |
| qrf_phase_err | conv_qrf.phase_err_deg | <= 3 deg | 0.29 deg | slow_cold | 0.06-0.29 deg | met |
| qrf_phase_err_mc | conv_qrf.phase_err_deg, 20 samples at tt | <= 3 deg | 1.61 deg | sample 4 | 0.08-1.61 deg | met |
| qrf_lo_rf_iso | conv_qrf.lo_rf_iso_db | >= 40 dB | 98.5 dB | slow_cold | 98.5-103.7 dB | met |
| qrf_lo_rf_iso_mc | conv_qrf.lo_rf_iso_db, 20 samples | >= 40 dB | 78.6 dB | sample 16 | 78.6-98.9 dB | met |
| qrf_s11 / qrf_s11_stretch | s11_qrf.s11_max_db, 26-40 GHz | <= -8 / -10 dB | -16.86 dB | slow_cold | -18.63 to -16.86 dB | met |
| qrf_nf_stretch | nf_qrf.nf_dsb_db, two-part .noise estimate | <= 18 dB | 17.93 dB | fast_hot | 17.60-17.93 dB | met (stretch) |
| qrf_iip3 | model_qrf.iip3_dbm, the coupler as the model's input stage (model) | >= -8 dBm | 5.38 dBm | fast_hot | 5.38-6.78 dBm | met |
| qrf_model_gain | model_qrf.cg_err_db, \|model - conv_qrf\| at 30.1 GHz, -30 dBm | <= 0.5 dB | 0.061 dB | tt | 0.056-0.061 dB | met |
| core_qrf_gm | core_qrf_gm.gc_min_ms, the qrf core alone (signoff/dewmix_core_qrf.toml) | >= 1.5 mS | 1.91 mS | slow_cold | 1.91-2.09 mS | met |

The coupler costs about 1.9 dB of gain against `dewmix` at tt (12.36 against 14.30 dB). On the
cell's model its quadrature at 30.1 GHz into the transconductors stays within -0.78 to +0.83 deg
and its balance within 0.33 dB at every corner and temperature end (block_hybrid, schematic with
the drawn feeds). **The EM solve of the drawing disagrees.** `make em` (Palace, the drawn GDS with
ports at the RF pad, TI, TQ and ISO) reads -11.2 deg off quadrature and +1.43 dB of balance at
30.1 GHz into 100 ohm, where the model reads -0.56 deg and -0.07 dB. The loops' inductance is
15 to 20 % under the current-sheet expression that the model uses, and the model takes the
substrate as an ideal ground, which together account for about 7 deg; the rest is not found. So
the qrf rows above are met on a coupler model that the EM contradicts, and the coupler's redesign
is open (`signoff/pending`, qrf-coupler-em; doc/design_review.rst, Q2). The LO match reads 27.2 dB
of return loss at 30 GHz at tt, and each quad's bases swing 0.0855 V pk at tt but 0.0815 V pk at
fast_hot, under the 0.085 V pk that the mode's LO budget asks for (block_lo_match; on
`signoff/pending`).

## The two commands

    bash .ci/run          # set up (pytest, numpy, klayout, the EM flow) and run the tests: make test
    make                  # the main job: the whole mixer at typical, printing gain, phase error, isolation

`make` runs `signoff sim signoff/dewmix.toml conv --corner tt --samples 0`: the whole circuit as
transistors in ngspice (the core extracted from `build/layout/dewmix_core.gds`, which `make layout`
draws), 45 ns of transient with two RF tones, and prints cg_i_db, cg_q_db, phase_err_deg and
lo_rf_iso_db at 27, -40 and 85 C, in about 2 minutes. `make mc` runs the same over the 20-sample
mismatch set. `make test` runs the measurement tests, checks that the generated stack probes are
current, draws the core, prints `signoff/pending`, and runs `signoff run` on each configuration in
`signoff/`, failing on SIGNOFF FAIL or ERROR. Other targets: `make layout` and `make layout-png`
(the drawn cores, `dewmix_core` and the quadrature-RF mode's `dewmix_core_qrf`, the coupler `dewmix_hybrid`, and their pictures), `make blocks` (every block bench at the three corners),
`make chain` (the gain chain against conv), `make crossings` (the corner crossings,
outside CI; doc/design_review.rst, finding C3, has their results), `make model` (both model benches
at the three corners), `make datasheet` (the datasheet's plots, with `make band-sweep` first),
`make band` (the mismatch set at the corners of the LO's band and drive in both modes, outside CI,
about 26 minutes on 6 cores a mode where conv took 1.36 CPU-minutes a run), `make band-sweep`
(nominal runs across the LO band and drive in both modes, and their plot) and `make em` (the
coupler's EM solve against its model, about 40 minutes on 4 ranks, outside CI).

**Required tools.** ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Verilator (5.046) and
Icarus Verilog (13) for the model, Python 3 with numpy, pytest, pytest-xdist and matplotlib, for
`make em` gds2palace, palace-solver, gmsh and scikit-rf from the package index, KLayout's Python
module (`$PYTHON_EXE`, or a `python3` that imports `klayout`), GNU make, and `signoff`, the
project's sign-off command. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file: `dewmix_gm`, `dewmix_quad` (drawn together as `dewmix_core`, 2 gm + 2 quads), `dewmix_ifamp`, `dewmix_buf`, `dewmix_bias`, `dewmix_sumloop` (the sign-off cells with the core), and the levels above: `dewmix_ifch` (IF amplifier and buffer, feedback ports out), `dewmix` (the IP); for the quadrature-RF mode `dewmix_core_qrf`, `dewmix_hybrid` (the coupler, with its loop and feed models as equations of the drawn geometry) and the top level `dewmix_qrf` |
| `layout/` | `dewmix_core.py` (the core drawn with klayout.db from the kit's npn13G2 cell and PCells), `dewmix_core_qrf.py` (the quadrature-RF mode's core from the same code, with RFI and RFQ apart and the LO split drawn; it prints the I-to-Q differences), `dewmix_hybrid.py` (the coupler as placed under the qrf core, from the cell's geometry parameters, with its own connection check), `png.py` (their pictures) |
| `benches/` | the sign-off benches: `conv`, `s11`, `nf`, `bias`, `loop`, `startup`, `currents`, and `core_gm` (the core alone); `stack_probes.inc` is generated by `tools/stack_probes.py`. Every bench runs on the extracted core and on `--schematic` |
| `benches/model/` | the model bench's transistor decks: `core` (the quads' currents, core loaded by the IF amplifiers), `chain` (the IF chain's transimpedance in place), `compress` (the whole channel at one level), and `twotone` (two equal tones, for the datasheet); for the quadrature-RF mode `qrf_ac` (the coupler's branches and the IF chain) and `compress_qrf` |
| `model/` | `dewmix_model.sv` (the real-number model), `tb_dewmix_model.sv` (its self-checking testbench), `sim.py` (runs it in Verilator and Icarus and compares them), `bench.py` and `deck.py` (the `model` command bench), `bench_qrf.py` (the `model_qrf` command bench, the coupler as the model's input stage) |
| `benches/blocks/` | block benches, listed in `signoff/dewmix.toml` as `block_NAME` and run by `signoff sim` or `make blocks`; `quad_phase` is listed without the prefix, because row phase_hold runs it |
| `tools/` | `datasheet.py` (the datasheet's plots, `make datasheet`), `band.py` (`make band` and `make band-sweep`, both modes), `em.py` (`make em`, the coupler's EM solve against its model), `chain.py`, `stack_probes.py`, `spiral.py` (the coupler's loop equations, checked against segment sums) |
| `measure/` | `extract.py` (tones by single-bin DFT, gain, phase error, isolation, S11), `noise.py` (the two-part DSB noise estimate) |
| `tests/` | pytest tests of the measurement code, the model and its bench, and the datasheet generator; cases in `tests/cases/` (generated by the scripts beside them); planted faults in `tests/faults/` |
| `signoff/` | `dewmix.limits.toml` (the locked limits, a copy), `dewmix.toml` (the configuration), `dewmix_core.toml` (the drawn core: DRC, LVS, row core_gm), `dewmix_core_qrf.toml` (the qrf core: DRC, LVS, row core_qrf_gm), `pending` (open items) |
| `crossings/` | the corner crossings, a configuration kept outside `signoff/` and its runner |
| `doc/` | `datasheet.md` and its plots (`datasheet_*.png`, made by `make datasheet`; `dewmix_core.png`, by `make layout-png`), `design_review.rst` (the review table: every finding, its fix, what covers it and its latest result), `failures.md` (design failures, cause and fix), `blocks/` (design notes per block) |

## What is not done yet

`signoff/pending`, which `make test` prints, lists what is open: the quadrature-RF mode's model
bench (rows qrf_iip3 and qrf_model_gain), the LO swing at the quads' bases at fast_hot in that mode
(0.0815 V pk against 0.085), the coupler and LO match drawn with their EM check, and the datasheet's
LO-band pages for the mode. The RF and LO feeds from the pads to the core are
estimated wire loads in `cells/dewmix.sp`; no inductance is simulated, and the noise figure is a
.noise estimate, since ngspice has no periodic noise analysis.
