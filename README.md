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
biased at 3.135 V cold and every HBT under 1.5 V of collector-emitter stress at 3.465 V.

```
            IREF (bench, 100 uA)
        +-----v------+   IGMI IGMQ   VBQ   IIFI IIFQ   IBUFI IBUFQ
        | dewmix_bias |---------------+-----------+----------+
        +------------+                |           |          |
 RF --+-||-r-[dewmix_gm I]--i_d--[dewmix_quad I]--OI--[dewmix_ifamp I]--[dewmix_buf I]--IFI -> 1k||200f
 50R  |                                ^ LOI (DC-coupled, 50 ohm to VBQ)    ^FBI (feedback break)
      +-||-r-[dewmix_gm Q]--i_d--[dewmix_quad Q]--OQ--[dewmix_ifamp Q]--[dewmix_buf Q]--IFQ -> 1k||200f
                                       ^ LOQ                                ^FBQ
        '----------- dewmix_core (to be drawn) -----------'
```

## Results

All figures below are **schematic** figures (no layout is drawn yet; rows that the specification
holds on the extracted core are judged on the schematic with estimated wire loads), from
`signoff run signoff/dewmix.toml` (verdict SIGNOFF OPEN: everything that failed is on
`signoff/pending`), at the corners tt (3.3 V, 27 C), slow_cold (ss, wcs, 3.135 V, -40 C) and
fast_hot (ff, bcs, 3.465 V, 85 C), with the rows' own supply and temperature points.

| row | figure | limit | worst | where | range | status |
|---|---|---|---|---|---|---|
| cg_i / cg_q | conv.cg_i_db / cg_q_db | >= 8 dB | 13.02 / 13.02 dB | fast_hot | 13.02-14.28 dB | met |
| function_tt | conv.cg_min_db | >= 8 dB | 13.87 dB | tt | | met |
| function | conv.cg_min_db, each corner at -40 and 85 C | >= 8 dB | 12.77 dB | slow_cold at 85 C | 12.77-14.69 dB | met |
| if_bw | conv.bw_dev_db (1.5 GHz against 100 MHz IF) | <= 3 dB | 0.22 dB | slow_cold | 0.08-0.22 dB | met |
| phase_err | conv.phase_err_deg | <= 3 deg | 0.054 deg | tt | 0.048-0.054 deg | met |
| phase_err_mc | conv.phase_err_deg, 20 mismatch samples at tt | <= 3 deg | 10.76 deg | sample 7 | 0.02-10.76 deg | **missed** (pending) |
| lo_rf_iso | conv.lo_rf_iso_db | >= 40 dB | 136.9 dB | fast_hot | 136.9-148.5 dB | met |
| lo_rf_iso_mc | conv.lo_rf_iso_db, 20 mismatch samples | >= 40 dB | 83.0 dB | sample 7 | 83.0-101.3 dB | met |
| s11 | s11.s11_max_db, 26-40 GHz, quads held | <= -8 dB | -11.37 dB | slow_cold | -12.61 to -11.37 dB | met |
| s11_stretch | as s11 | <= -10 dB | -11.37 dB | slow_cold | | met (stretch) |
| nf_stretch | nf.nf_dsb_db, two-part .noise estimate | <= 18 dB | 19.54 dB | slow_cold | 19.00-19.54 dB | missed (stretch, gates nothing) |
| headroom | bias.vcb_min_v at 3.135 V, -40 C | >= -0.3 V | -0.266 V | slow_cold | -0.266 to -0.170 V | met |
| headroom_hot | bias.vcb_min_v at 3.135 V, 85 C (project row) | >= -0.3 V | -0.142 V | slow_cold | -0.142 to -0.069 V | met |
| vce_max | bias.vce_max_v at 3.465 V, -40 and 85 C | <= 1.5 V | 1.434 V | fast_hot at 85 C | 1.320-1.434 V | met |
| power | bias.p_mw, LO running, LO excluded | <= 120 mW | 80.0 mW | tt | | met |
| ifamp_pm | loop.pm_deg, both channels, differential and common mode | >= 45 deg | 68.8 deg | tt | 68.8-70.0 deg | met |
| iip3, model_gain | model.iip3_dbm, model.cg_err_db | | | | | not built (pending) |

Timing on this 8-core machine: the whole `signoff run` 10 min 48 s wall (80 min of CPU); `bash
.ci/run` on a fresh clone, with it, 10 min 39 s; one `conv` run (45 ns of transient, the whole
circuit) takes about 2.5 min of one core.

## The two commands

    bash .ci/run          # set up (pytest, numpy) and run the tests: make test
    make                  # the main job: the whole mixer at typical, printing gain, phase error, isolation

`make` runs `signoff sim signoff/dewmix.toml conv --corner tt`: the whole circuit as transistors in
ngspice, 45 ns of transient with two RF tones, and prints cg_i_db, cg_q_db, phase_err_deg and
lo_rf_iso_db (with the 20-sample mismatch set, since rows on those figures ask for it).
`make test` runs the measurement tests, checks that the generated stack probes are current, prints
`signoff/pending`, and runs `signoff run` on each configuration in `signoff/`, failing on
SIGNOFF FAIL or ERROR. Other targets: `make blocks` (every block bench at the three corners),
`make chain` (the plan's gain chain against conv).

**Required tools.** ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest,
GNU make, and `signoff`, the project's sign-off command. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file: `dewmix_gm`, `dewmix_quad`, `dewmix_ifamp`, `dewmix_buf`, `dewmix_bias` (the signoff cells), and the levels above: `dewmix_core` (2 gm + 2 quads), `dewmix_ifch` (IF amplifier and buffer, feedback ports out), `dewmix` (the IP) |
| `benches/` | the sign-off benches: `conv`, `s11`, `nf`, `bias`, `loop`; `stack_probes.inc` is generated by `tools/stack_probes.py` |
| `benches/blocks/` | block benches, run by `make blocks` through `tools/blockrun.py` (design aids, not sign-off) |
| `measure/` | `extract.py` (tones by single-bin DFT, gain, phase error, isolation, S11), `noise.py` (the two-part DSB noise estimate) |
| `tests/` | pytest tests of the measurement code; cases in `tests/cases/` (generated by the scripts beside them); planted faults in `tests/faults/` |
| `signoff/` | `dewmix.limits.toml` (the locked limits, a copy), `dewmix.toml` (the configuration), `pending` (open items) |
| `docs/` | `review.md` (the plan's review findings and how each is shown), `failures.md` (design failures, cause and fix), `blocks/` (design notes per block) |
| `doc/design_review.rst` | the cases of the second review of the plan that held |

## What is not done yet

Everything open stands in `signoff/pending`, which `make test` prints: the rows not met, the core's
layout and its analog configuration, the real-number model with its rows (iip3, model_gain), the
model and layout faults, and the datasheet.
