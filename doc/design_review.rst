dewmix: design review
=====================

The plan was reviewed before the first circuit (R1 to R12, then S1 on a second reading), again on
the first circuit's netlists and conv runs (C1 to C4), and once more on the revised plan for
matching, the VBQ reference, the layout and the model (C5 to C9). M1 was found in the measurement
code by a check made outside the project. Each finding below has its failing case, its severity,
the fix or the reason for none, what covers it, and its latest result with the run that made it.

Severity is *blocking* where a locked row fails as planned, *major* where a row is not judged as
the specification asks or could pass by accident, and *minor* where a figure is read wrong
without moving a verdict.

Runs named in the table:

- *signoff run* is ``signoff run signoff/dewmix.toml`` of 20 December 2026 at 23:58, whole, on the
  extracted core (``make layout``) with the other blocks as schematics, and the model bench on the
  same netlists. It covers the corners tt, slow_cold and fast_hot with each row's own supply and
  temperature points, and the 20-sample mismatch set at tt. The run of 22:25, before the model,
  gave the same figures on every row it had.
- *core run* is ``signoff run signoff/dewmix_core.toml`` (DRC, LVS, row core_gm, layout fault).
- *schematic mc run* is ``signoff sim signoff/dewmix.toml conv --corner tt --samples 20`` on the
  cells as they stood just before the core was drawn (schematic, estimated wire loads).
- *blocks* is ``make blocks`` (block benches on their schematics, three corners).
- *crossings* is ``make crossings`` (``crossings/run.sh``, outside CI), on the extracted core.
- *make datasheet* is ``tools/datasheet.py``: the model and s11 benches at the three corners and
  level sweeps of the whole channel and the model at tt, on the extracted core.
- *signoff sim on a patched copy* is ``signoff sim signoff/dewmix.toml model`` at each corner on a
  copy of the project with a fault's patch applied.

Mismatch sample numbers of the extracted and the schematic runs do not name the same draws,
because the two netlists list their devices in a different order.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 16 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Latest result
   * - R1
     - Differential current had two meanings. Read as a floating-source transimpedance, 1.1 kOhm
       differential gives Rf = 550 ohm a side and 6.4 dB at typical, failing cg_i, cg_q and
       function_tt.
     - blocking
     - Conventions stated (i_d = i_P - i_N, v_d / i_d); every block bench prints in them.
     - ``make chain``: the product of the block figures against conv at tt.
     - ``make chain`` at tt: 9.33 mS x eta 0.598 x 943.2 ohm x 0.938 = 13.86 dB against
       conv's 13.51 dB, 0.35 dB apart (block benches on schematics, conv on the extracted core).
   * - R2
     - (1/gm + r)/2 read with r in series after the DC block gives r = 174 ohm, Z_in = 187 ohm and
       about 7 dB of gain.
     - blocking
     - Z_in = r + 1/(2 gm) = 100 ohm with r in series, carrying no DC. With npn13G2's re and the
       70 ohm mirror degeneration r is 62.4 ohm.
     - block_gm: gm_zin_re_ohm, gm_id_per_vpin_ms at 30 GHz.
     - Re(Z_in) 105.3 ohm and i_d/V_pin 9.33 mS at 30 GHz (block_gm, tt, schematic with no wiring);
       the drawn wiring is judged in s11 and core_gm on the extracted core.
   * - R3
     - The IF current share taken as constant: at 1.5 GHz the IF amplifier's input rises to about
       255 + j420 ohm and if_bw fails at every corner.
     - blocking
     - Share budgeted in place; IF amplifier open-loop GBW at least 20 GHz.
     - block_ifamp in place; row if_bw.
     - if_bw 0.204 dB worst (slow_cold), 0.061 to 0.204 dB (signoff run, extracted core).
   * - R4
     - s11 and nf could not hold the quads switched: AC-coupled LO pins leave every base at VBQ.
     - major
     - LO pins DC-coupled to the bases through the quad's attenuator to VBQ; the benches hold each
       pair with a floating source through the 50 ohm source resistors, 1.5 V since the
       attenuator came in (0.3 V base to base).
     - s11 and nf print each pair's current split beside their figure.
     - Split 0.9998 to 1.0000 at every corner (s11 and nf, signoff run). The 0.6 V hold had left
       0.973 behind the attenuator (doc/failures.md).
   * - R5
     - ifamp_pm had no way to break the loop in place.
     - major
     - FBP/FBN ports at the far ends of Rf, closed in ``dewmix``; the loop bench breaks each loop
       between the amplifier output and FB by double injection.
     - Row ifamp_pm, differential and common mode, both channels.
     - 69.27 deg worst (slow_cold), 69.27 to 70.63 deg (signoff run).
   * - R6
     - An IF band from DC to 1.5 GHz: the coupling capacitors cut 1 MHz by about 28 dB.
     - minor
     - IF band stated as 25 MHz to 1.5 GHz.
     - block_ifamp prints ifamp_f_low_mhz.
     - 14.7 MHz low corner (block_ifamp, tt).
   * - R7
     - Stress budgeted at the wrong case: at 3.465 V, -40 C, ff/bcs the quad reaches 1.46 to
       1.51 V at the LO crossing.
     - blocking
     - Binding cases tabled, VBQ re-centred.
     - Row vce_max at 3.465 V, -40 and 85 C.
     - 1.424 V worst (fast_hot at 85 C, the output buffer's sink), 1.326 to 1.424 V (signoff run).
   * - R8
     - Headroom hot not watched: at 3.135 V, 85 C, wcs the loads drop more and the quad's VCB at the
       LO peak nears the limit.
     - major
     - Project row headroom_hot.
     - Row headroom_hot.
     - -0.0765 V worst (slow_cold), -0.142 V before the attenuator (signoff run).
   * - R9
     - The bias bench ran one state, so LO off and a large RF swing were never judged.
     - major
     - bias takes the worst of LO off, LO running and LO with RF at -10 dBm, in one transient.
     - Rows headroom, headroom_hot and vce_max.
     - headroom -0.248 V worst (slow_cold at -40 C, the transconductor's Q3), as R7 and R8
       (signoff run).
   * - R10
     - The model switched by the LO's sign alone (2/pi) and had no IF high-pass: model_gain fails
       at every corner.
     - blocking
     - Quad efficiency eta and the coupling high-pass in the model. eta and the transconductance
       a1 come from the quads' own currents in a transient of the extracted core loaded by the IF
       amplifiers (benches/model/core.sp), and the chain from an AC run in place with the quads
       held switched (benches/model/chain.sp).
     - Row model_gain (model bench).
     - 0.028 to 0.031 dB (signoff run). eta reads 0.914 to 0.923, the chain's high-pass 14.6 to
       15.8 MHz. The blocks alone give 12.72 to 13.85 dB against conv's 12.74 to 13.87 dB.
   * - R11
     - S11 closed only at typical: 60 fF at the pin with Z_in 10 % high gives -7.7 dB at
       slow_cold.
     - blocking
     - Pin side at most 45 fF, node side at most 100 fF, Z_in within 10 %.
     - Row s11 at every corner; block_gm prints the pin-side and node capacitance.
     - -9.996 dB worst (slow_cold, 40 GHz), -10.29 dB at tt (signoff run, extracted core). The
       stretch row (-10 dB) is missed by 0.004 dB (signoff/pending); the schematic with estimated
       wire loads read -11.25 dB.
   * - R12
     - An NF estimate from one .noise at 100 MHz misses the RF-side sources.
     - minor
     - Two-part estimate: IF side at 100 MHz, RF side at 30.1 GHz referred through the measured
       gain. On the extracted core the renumbered resistors join their groups by the nets they
       touch.
     - Row nf_stretch; tests/test_noise.py.
     - 16.72 to 17.33 dB, stretch met (signoff run, extracted core).
   * - S1
     - The IIP3 row could pass without seeing the IF chain's distortion, with the cubic taken from
       the core alone.
     - major
     - The cubic a3 from single-tone compression of the whole channel, RF pin to the loaded
       buffer outputs (benches/model/compress.sp), at -16 and -10 dBm against -30 dBm, at each
       corner. Each level and channel gives its own coefficient, the model takes the fit over
       both, and project row cubic_fit holds their spread to 25 % (the IIP3 of either level
       alone then lies within 1 dB of the fit's).
     - Rows iip3 and cubic_fit; block_ifamp_lin for the IF chain alone.
     - iip3 5.86 dBm worst (fast_hot), 6.75 at tt, 8.22 at slow_cold; cubic_fit 0.9 to 4.7 %
       (signoff run). Two equal tones on the transistors read 6.2 to 8.0 dBm at tt from -30 to
       -6 dBm a tone (make datasheet).
   * - C1
     - phase_err_mc read 10.8 deg worst of 20. The quad's conversion phase followed its DC current
       (-16.2 deg for -30 % of the sum), whose VBE-defined bias spread by about 10 %.
     - blocking
     - An 8 dB resistive LO attenuator in the quad, so that the emitter pair no longer slews
       (-3.6 deg for -30 %); 70 ohm rppd in the mirror's emitters (70 mV, what Q3's VCB allows).
       Attempt 1 (6 dB, 50 mV) read 3.55 deg and attempt 2 (8 dB, 70 mV) 2.95 deg on the
       schematic, both with conv's single late window, which still held a settling term (M2).
     - Row phase_err_mc; block_quad_phase (phase against the sum and the split); bench currents
       and project row gm_sum_spread.
     - 2.56 deg worst (sample 2), 0.05 to 2.56 deg; I/Q gain difference 0.54 dB worst (signoff
       run, extracted core). 1.92 deg worst on the schematic (schematic mc run). gm_sum_spread
       5.7 % (8.6 to 11.2 % on the first circuit's cells).
   * - C2
     - The VBQ generator is a self-biased reference inside a regulating loop, and no row showed
       its start-up or its margin.
     - major
     - Rows vbq_pm and vbq_startup, locked.
     - Benches loop and startup.
     - As C7 and C8.
   * - C3
     - The corner crossings that the ranges allow were never run, while headroom and stress had
       34 mV and 66 mV of margin.
     - major
     - Each block's shortest bench, bias, loop and startup once at four crossing corners, outside
       CI: ss HBTs with bcs passives, ff HBTs with wcs passives (each at both supply and both
       temperature ends), fast and hot at 3.135 V, slow and cold at 3.465 V.
     - ``make crossings`` (crossings/dewmix_crossings.toml, crossings/run.sh, crossings/summary.py).
     - 80 of 82 runs within every row and budget (crossings, extracted core). Worst: headroom
       -0.236 V (fast HBTs with slow passives, 3.135 V, -40 C); vce_max 1.435 V (slow HBTs with fast
       passives, 3.465 V, 85 C); ifamp_pm 68.4 deg; vbq_pm 70.6 deg; vbq_startup 0.005 mV with the
       reference point 29.8 mV from the line. Missed: the IF amplifier's input impedance budget
       (60 ohm at 100 MHz, no row) reads 65.0 and 63.5 ohm with slow HBTs and fast passives at
       85 C; conv there gives 10.77 dB of gain and 0.09 dB of droop at 3.135 V (conv, extracted
       core), so no row moves near its limit, and the case is kept here rather than as a row.
   * - C4
     - The review table stood in two places and the documents in two folders.
     - minor
     - One folder, doc/, and this table.
     - This file.
     - Done.
   * - C5
     - Degeneration alone cannot buy the matching budget: 130 to 180 mV would be needed, the stack
       has 34 mV.
     - blocking
     - Degeneration kept to 70 mV; the rest comes from the quad's lower phase sensitivity (C1).
     - Rows phase_err_mc and headroom.
     - headroom -0.248 V (slow_cold at -40 C, Q3), phase_err_mc as C1 (signoff run).
   * - C6
     - A loop on the quad's output common mode sees only the sum, never the split.
     - major
     - No loop was built: with the attenuator and the degeneration the row is met. A loop on each
       transconductor's sum would add margin, at the cost of a level shift, since the quads'
       outputs sit near VCC.
     - Row gm_sum_spread; the I/Q gain difference over the set.
     - As C1.
   * - C7
     - vbq_pm could not be broken in place: the loop closed inside dewmix_bias.
     - blocking
     - A sense port VS on dewmix_bias (the top of its divider), wired to VBQ in ``dewmix``; the
       loop bench breaks it there with both quads (4 pF, four LO attenuators) as load.
     - Row vbq_pm.
     - 71.2 deg worst (fast_hot), 71.2 to 79.7 deg (signoff run); crossover 6.7 to 9.7 MHz, gain
       margin 12.6 dB or more (loop, schematic).
   * - C8
     - vbq_startup against a plain operating point cannot see a latch that the operating point
       lands in too.
     - major
     - The reference is an operating point steered by .nodeset and checked within 50 mV of the
       design line, else the run prints no figure. Two ramps from 0 V, 100 ns and 20 us.
     - Row vbq_startup.
     - 0.004 mV worst, reference points 13.4 mV or less from the line (signoff run). With the
       start-up device removed on a scratch copy VBQ ends at 1.97 V and the bench reads 738 mV
       (startup, tt at -40 C).
   * - C9
     - Two planned faults could not fail, and a model fault reruns the model at every corner:
       CI near 190 of its 240 CPU-minutes before extraction.
     - major
     - Layout fault: an LO label swapped, caught by LVS. Circuit fault: the core's VBQ port tied
       to VCC at the top level, caught by headroom. Model fault: the buffer sinks' degeneration
       with its decimal point lost (451 um for 4.51 um, 25 uA a sink), caught by iip3. The plan's
       slip of one decade (0.2 mA a sink) is not caught: it reads -5.3, -6.1 and -4.2 dBm, because
       a hard clip's cubic reading stays above about -7.7 dBm there (doc/failures.md). conv at a
       2 ps step: against 1 ps its figures move by under 0.01 dB and 0.12 deg (sample 7 of the
       first circuit: 10.757 deg at 1 ps, 10.860 at 2 ps, 10.882 at 1.5 ps, 10.879 at 2 ps with
       reltol 5e-4, so the 1 ps figure was the outlier; nominal 0.054 and 0.065 deg). The model
       bench's compression runs last 25 ns, not conv's 45 ns.
     - The faults checks of both sign-off runs; CPU time per bench in the README.
     - All three faults caught (signoff run, core run). With the model fault, iip3 reads -9.03
       dBm at tt, -9.23 at slow_cold and -8.75 at fast_hot, and cubic_fit 177 to 222 % (signoff
       sim on a patched copy). The model bench takes 3.3, 4.5 and 3.7 CPU-minutes at tt,
       slow_cold and fast_hot, 11.5 in all; conv 1.16 a run on the extracted core.
   * - M1
     - With no RF tone at the pin (an RF path open or shorted) extract.py printed gains of
       hundreds of dB from numerical residue, which passed the gain rows.
     - blocking
     - Every tone that a figure divides by must lie within 20 dB of what the source offers at a
       matched pin, else no figure is printed; the same in noise.py's gain run.
     - tests/test_extract.py (the floor at 19 and 21 dB, a record with residue at the pin),
       tests/test_noise.py (case no_rf_tone).
     - Passed (pytest, 85 tests).
   * - M2
     - conv's single window at 35 to 45 ns read a mismatched sample's phase up to 1.5 deg off
       (sample 3: -2.49 deg against -1.00 deg settled), because the IF coupling capacitors were
       still relaxing the step that the LO's start puts on the quads' outputs.
     - major
     - Three windows from 25 to 45 ns, 5 ns apart, averaged 1:2:1, in which the decaying term's
       leak alternates in sign.
     - tests/test_extract.py (a record with decaying offsets); a check against an 85 ns run.
     - Within 0.09 deg and 0.01 dB of the settled figures (75 to 85 ns) on all 20 samples
       (conv, tt, schematic).
