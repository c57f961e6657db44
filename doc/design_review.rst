dewmix: design review
=====================

The plan was reviewed before the first circuit (R1 to R12, then S1 on a second reading), again on
the first circuit's netlists and conv runs (C1 to C4), and once more on the revised plan for
matching, the VBQ reference, the layout and the model (C5 to C9), and then on the drawn core, the LO
band and the plan for the quadrature-RF mode (D1 to D11). Q1 was found while designing the
quadrature-RF mode's coupler, E1 on a review of the band fix and the mode, and Q2 by the EM solve of
the drawn coupler. M1 was found in the measurement code by a
check made outside the project. Each finding below has its failing case, its severity,
the fix or the reason for none, what covers it, and its latest result with the run that made it.

Severity is *blocking* where a locked row fails as planned, *major* where a row is not judged as
the specification asks or could pass by accident, and *minor* where a figure is read wrong
without moving a verdict.

Runs named in the table:

- *signoff run* is ``signoff run signoff/dewmix.toml`` of 21 December 2026 at 06:19, whole, on the
  redrawn core as extracted (``make layout``, capacitance only) with the other blocks as schematics
  and the sum loop in, and the model bench on the same netlists. It covers the corners tt,
  slow_cold and fast_hot with each row's own supply and temperature points, and the 20-sample
  mismatch set at tt. Rows R1 to M2 quoted the run of 20 December at 23:58 on the first drawing
  before this round; their latest results below are this run's.
- *schematic run* is ``signoff sim signoff/dewmix.toml conv s11 nf bias loop startup currents
  quad_phase --schematic`` of the same design, the same day.
- *band run* is ``make band`` (tools/band.py) on the same design: conv over the 20-sample mismatch
  set at tt at 26 and 40 GHz, each at -3 and +3 dBm, and at 30 GHz, 0 dBm.
- *rc run* is ``signoff sim`` of s11 (three corners) and conv (tt, nominal and the 20-sample set)
  on a scratch copy of the configuration with ``parasitics = "rc"`` on the redrawn core, before the
  sum loop was added (it touches no net of the core), against the same benches on the same drawing
  with capacitance only.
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
     - Z_in = r + 1/(2 gm) = 100 ohm with r in series, carrying no DC. With npn13G2's re, the
       70 ohm mirror degeneration and the drawn core's pin-side capacitance r is 51.2 ohm behind a
       0.43 pF DC block (62.4 ohm and 0.75 pF on the first drawing).
     - block_gm: gm_zin_re_ohm, gm_id_per_vpin_ms at 30 GHz.
     - Re(Z_in) 94.2 ohm and i_d/V_pin 10.35 mS at 30 GHz (block_gm, tt, schematic with no wiring);
       the drawn wiring is judged in s11 and core_gm on the extracted core.
   * - R3
     - The IF current share taken as constant: at 1.5 GHz the IF amplifier's input rises to about
       255 + j420 ohm and if_bw fails at every corner.
     - blocking
     - Share budgeted in place; IF amplifier open-loop GBW at least 20 GHz.
     - block_ifamp in place; row if_bw.
     - if_bw 0.201 dB worst (slow_cold), 0.057 to 0.201 dB (signoff run, extracted core).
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
     - 71.2 deg worst (slow_cold), 71.2 to 72.8 deg (signoff run).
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
     - 1.433 V worst (fast_hot at 85 C), 1.319 to 1.433 V (signoff run).
   * - R8
     - Headroom hot not watched: at 3.135 V, 85 C, wcs the loads drop more and the quad's VCB at the
       LO peak nears the limit.
     - major
     - Project row headroom_hot.
     - Row headroom_hot.
     - -0.0815 V worst (slow_cold), -0.142 V before the attenuator (signoff run).
   * - R9
     - The bias bench ran one state, so LO off and a large RF swing were never judged.
     - major
     - bias takes the worst of LO off, LO running and LO with RF at -10 dBm, in one transient.
     - Rows headroom, headroom_hot and vce_max.
     - headroom -0.252 V worst (slow_cold at -40 C), as R7 and R8 (signoff run).
   * - R10
     - The model switched by the LO's sign alone (2/pi) and had no IF high-pass: model_gain fails
       at every corner.
     - blocking
     - Quad efficiency eta and the coupling high-pass in the model. eta and the transconductance
       a1 come from the quads' own currents in a transient of the extracted core loaded by the IF
       amplifiers (benches/model/core.sp), and the chain from an AC run in place with the quads
       held switched (benches/model/chain.sp).
     - Row model_gain (model bench).
     - 0.026 to 0.030 dB (signoff run).
   * - R11
     - S11 closed only at typical: 60 fF at the pin with Z_in 10 % high gives -7.7 dB at
       slow_cold.
     - blocking
     - Pin side at most 45 fF, node side at most 100 fF, Z_in within 10 %.
     - Row s11 at every corner; block_gm prints the pin-side and node capacitance.
     - -10.37 dB worst (fast_hot, 40 GHz), -10.37 to -10.53 dB, so the stretch row (-10 dB) is met
       too (signoff run, redrawn core). The first drawing read -9.996 dB at slow_cold; the
       schematic reads -17.2 dB (schematic run).
   * - R12
     - An NF estimate from one .noise at 100 MHz misses the RF-side sources.
     - minor
     - Two-part estimate: IF side at 100 MHz, RF side at 30.1 GHz referred through the measured
       gain. On the extracted core the renumbered resistors join their groups by the nets they
       touch.
     - Row nf_stretch; tests/test_noise.py.
     - 16.30 to 16.97 dB, stretch met (signoff run, extracted core).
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
     - iip3 5.16 dBm worst (fast_hot), 5.89 at tt, 7.23 at slow_cold; cubic_fit 2.3 to 5.7 %
       (signoff run).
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
     - 1.48 deg worst (sample 17), 0.12 to 1.48 deg; I/Q gain difference 0.36 dB worst (signoff
       run, redrawn core with the sum loop). 1.82 deg worst on the schematic (schematic run).
       gm_sum_spread 0.51 % (5.7 % before the sum loop, 8.6 to 11.2 % on the first circuit's
       cells). The LO band is D2.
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
     - Crossings of the redrawn core with the sum loop (``make crossings``, 21 December): 78 of 82
       runs within every row and budget at first. Two startup runs printed nothing (fast HBTs with
       slow passives at 85 C and 3.135 V, and fast and hot at 3.135 V, 85 C): their steered
       operating point no longer converged once the sum loop was in. With the sum loop's nodes
       added to the bench's .nodeset both read 0.0035 and 0.0010 mV, reference points 29.8 and
       13.7 mV from the line, and the signoff corners' figures did not move (startup, three
       corners). The same two IF amplifier input impedance misses as before remain (65.0 and
       63.5 ohm). Worst there: headroom -0.241 V, vce_max 1.444 V, ifamp_pm 70.4 deg, vbq_pm
       70.6 deg, sum_pm 82.2 deg. Earlier, on the first drawing: 80 of 82 runs. Worst: headroom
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
     - headroom -0.252 V (slow_cold at -40 C), phase_err_mc as C1 (signoff run).
   * - C6
     - A loop on the quad's output common mode sees only the sum, never the split.
     - major
     - The sum loop of D2 acts on the sums alone and equalises I against Q, which is what the
       phase follows; the split stays with the mirror's degeneration, and the I/Q gain difference
       follows the split. The loop's HV NMOS pair takes its inputs near VCC directly, so it needs
       no level shift.
     - Rows gm_sum_spread and sum_pm; the I/Q gain difference over the set.
     - As C1 and D2.
   * - C7
     - vbq_pm could not be broken in place: the loop closed inside dewmix_bias.
     - blocking
     - A sense port VS on dewmix_bias (the top of its divider), wired to VBQ in ``dewmix``; the
       loop bench breaks it there with both quads (4 pF, four LO attenuators) as load.
     - Row vbq_pm.
     - 71.3 deg worst (fast_hot), 71.3 to 79.7 deg (signoff run).
   * - C8
     - vbq_startup against a plain operating point cannot see a latch that the operating point
       lands in too.
     - major
     - The reference is an operating point steered by .nodeset and checked within 50 mV of the
       design line, else the run prints no figure. Two ramps from 0 V, 100 ns and 20 us.
     - Row vbq_startup.
     - 0.0046 mV worst (signoff run). With the start-up device removed on a scratch copy VBQ ends at 1.97 V and the bench reads 738 mV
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
     - All three faults caught (signoff run, core run). With the model fault on the first
       drawing, iip3 read -9.03 dBm at tt, -9.23 at slow_cold and -8.75 at fast_hot, and
       cubic_fit 177 to 222 % (signoff sim on a patched copy).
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
   * - D1
     - Every terminal drop of the first drawn core was a 0.6 um pad holding one Via1 cut, and the
       signal tracks ran on Metal3. Extracted with resistance, the same GDS read 34.8 ohm from X to
       Q3's emitter, 32 ohm in each quad base and 37 ohm in the outputs; S11 -7.92 dB at slow_cold
       and 40 GHz, gain 10.68 dB at tt, isolation 52.6 dB. Sign-off extracts capacitance only, so
       no row saw it.
     - blocking
     - The wiring redrawn to a per-net budget (D9): via arrays sized from it, X on a Metal1 sheet
       under a Metal2 sheet with one level change, the RF tee and the LO lines on TopMetal2. r and
       the DC block were retuned on the new extracted core (51.2 ohm and 0.43 pF, from 62.4 ohm and
       0.75 pF). ``make layout`` prints each net's estimate and stops on a net over budget.
     - The layout script's per-net table; the rc run; rows s11, cg_i, cg_q, lo_rf_iso and
       phase_err_mc.
     - RF path 1.06 ohm at 9 ohm a cut (2.12 ohm at 20), every other net 0.33 to 1.96 ohm
       (``make layout``). rc run against capacitance only, same drawing: gain 14.01 against
       14.28 dB at tt, S11 -10.86 against -10.45 dB at slow_cold, isolation 84.1 against 108.0 dB
       at tt, worst samples 2.26 and 1.37 against 2.47 and 1.45 deg. Magic's resistances run
       higher than the script's (1.93 ohm on X, 3.31 ohm on OIN), most likely because Magic counts
       the HBT cell's own emitter contacts, which the budget gives to the device; this was not
       checked further.
   * - D2
     - phase_err_mc was met only at the bench's LO (30 GHz, 0 dBm). The quad's phase step for
       -30 % of its sum grows with the LO's frequency and drive, and with the LO at 40 GHz and
       +3 dBm the worst sample read 4.07 deg.
     - blocking
     - conv takes the LO's frequency and drive as parameters (flo, plo_dbm), and ``make band``
       runs the mismatch set at 26 and 40 GHz, each at -3 and +3 dBm, and at 30 GHz, 0 dBm. The
       sum loop (``dewmix_sumloop``) holds the I and Q transconductors' summed quad currents equal:
       100 k rppd sense each quad's output common mode, an HV NMOS pair (400/2 um) compares the two
       and steers the bias block's 200 uA between the transconductors' bias pins through two
       degenerated HV PMOS mirrors. Loop gain 6.0 to 6.6. Attempt 1 of 3 met the budget.
     - ``make band``; rows phase_err_mc, gm_sum_spread, sum_pm and phase_hold.
     - Band run, merged design, worst of 20: 1.33 deg (26 GHz, -3 dBm), 1.46 (26 GHz, +3 dBm),
       1.65 (40 GHz, -3 dBm), 2.50 (40 GHz, +3 dBm), 1.48 deg at 30 GHz, 0 dBm; budget 3 and 2 deg.
       Before the loop, on the first drawing: 2.08, 2.50, 3.07, 4.07 and 2.56 deg; attempt 1 on
       the first drawing: 1.08, 1.08, 1.43, 1.71 and 1.15 deg (band runs of the sum-loop design
       work). gm_sum_spread 0.51 % (5.7 % before) (signoff run); sum_pm 91.3 to 93.3 deg, crossover 2.7 to 3.6 MHz.
   * - D3
     - Figures in comments and documents no longer matched the cells: the quad's -3.6 deg for
       -30 % of its current, Z_X = 43 ohm in dewmix_gm, and the first circuit's block notes.
     - minor
     - The quad's comment quotes block_quad_phase as it runs now (-2.0 deg for -30 %, +1.07 deg for
       +30 %, tt, schematic cells). dewmix_gm's comment works Z_X from its own numbers
       (54.4 || 124.4 = 37.9 ohm at DC) beside block_gm's 43.1 ohm at 30 GHz. doc/blocks/ was
       rewritten for the blocks as they are, each figure naming its run and view.
     - The documents.
     - Done (block runs of this round, tt).
   * - D4
     - Within each LO pair the drawn lines differed (LOIP's track 53 um, LOIN's 17 um), which set
       the LO's common-mode leak to RF.
     - major
     - Both LO lines of a pair on TopMetal2, 118.8 um each from pin to attenuator; the Q half is
       the mirror image. ``make layout`` prints the lengths and stops when they differ.
     - Rows lo_rf_iso and lo_rf_iso_mc; the layout script's length line.
     - lo_rf_iso 103.3 dB worst (slow_cold), 103.3 to 114.5 dB; lo_rf_iso_mc 78.5 dB worst (sample 4)
       (signoff run). The first drawing read 79.9 and 74.7 dB.
   * - D5
     - bias, s11, nf and currents probed the extracted core's flat names and failed under
       ``signoff sim --schematic``, so the README's schematic column came from a hand-made copy.
     - minor
     - Each deck finds the view itself: one operating point with both spellings of a switch saved
       sets ``core_sep``, and every probe below the core's cells uses it (the generated stack
       probes and the model's core deck too); a core found in neither or both spellings fails the
       run. The nf groups walk the core's cells on the schematic.
     - tests/test_stack_probes.py (both views, the worst device at either end, a renamed core that
       must fail); tests/test_noise.py (schematic cases); the README's schematic column.
     - Every bench ran on both views at the three corners (schematic run and signoff run).
   * - D6
     - The model testbench settled for a fixed 150 ns, so a parameter set with a 1 MHz coupling
       corner failed its floor check although its equations held.
     - minor
     - Settling is twelve time constants of F_HP, at least 100 ns.
     - tests/test_model.py with a 1 MHz case (tests/cases/model/).
     - Passed (pytest). The bench's tt set now settles for 130 ns.
   * - D7
     - In the quadrature-RF mode TI and TQ are separate nodes, so 1 fF of difference between the I
       and Q feeds turns one branch about 0.54 deg, and 1 um of difference between the LO split's
       branches about 0.07 deg. A schematic coupler and split make both phase rows symmetric by
       construction.
     - blocking
     - To come with the quadrature-RF mode: the feeds from the coupler to RFI and RFQ and both LO
       split branches drawn in dewmix_core_qrf, the script printing the I-to-Q differences (about
       1 fF and 5 um), the EM solve's reference planes at the core's pins.
     - Rows qrf_phase_err and qrf_phase_err_mc on the extracted qrf core (signoff/pending).
     - The qrf core is drawn (``layout/dewmix_core_qrf.py``, signoff/dewmix_core_qrf.toml, DRC and
       LVS passed): I against Q, the RF feeds read 24.47 um and 3.93 fF each and the LO branches
       157.82 / 182.82 um and 20.49 / 22.90 fF each (script estimate from the kit's extraction
       figures), 0.00 difference; extracted, RFI and RFQ hold 7.10 fF each. Within the LO pair
       LON's branch is 25 um longer than LOP's, the same for both quads. Row core_qrf_gm 1.91 to
       2.09 mS, I/Q phase error 0.023 to 0.045 deg with ideal quadrature drive (core run of the
       qrf configuration). With the top level (schematic coupler and LO match, extracted qrf core)
       qrf_phase_err reads 0.66 deg worst (slow_cold) and qrf_phase_err_mc 1.48 deg worst of 20
       (conv_qrf). The quads' phase step at the mode's LO level (3 dB less drive) is 12 % smaller
       for -30 % of the sum (-1.76 against -1.99 deg at 30 GHz, quad_phase, tt, schematic cells),
       beside the coupler's -0.42 to +0.40 deg (block_hybrid). The coupler's output shunts turn a branch 0.53 deg per fF (block_hybrid, tt).
       The drawn coupler (``make layout``, layout/dewmix_hybrid.py) reads its TI and TQ feeds at
       18.95 fF each, 0.00 fF and 0.00 um apart, by the kit's extraction figures; sign-off cannot
       extract the coupler (signoff/pending, dewmix_hybrid:pex), so no extracted figure stands.
   * - D8
     - The planned coupler fault (a termination returned to VCC) cannot fail: no DC flows in the
       coupler and the supply is an AC ground.
     - major
     - The through and isolated ports exchanged where the coupler instantiates its pair
       (tests/faults/coupler_through_isolated_swapped.patch), aimed at qrf_function_tt, one
       conv_qrf run.
     - The faults check of ``signoff run``.
     - On a patched copy the I channel read -8.7 dB against 12.7 dB at tt (conv_qrf), failing
       qrf_function_tt; caught in the faults check of the CI run.
   * - D9
     - Four cuts a level cannot meet the wiring budget: 2.25 ohm a level change, and the DC block's
       plate to X crosses four levels.
     - blocking
     - Arrays sized from the budget (63 cuts a level on the DC block's stack, 126 on the LO
       stacks, 36 to 216 Via1 cuts a drop), the fewest level changes, the estimate printed at 9
       and 20 ohm a cut, the device cell's own emitter array counted as the device's.
     - The layout script's per-net table; the rc run.
     - As D1.
   * - D10
     - The CI budget assumed all 8 cores busy, while a run uses about 4.5 of them.
     - major
     - Budget in wall minutes; ``.ci/run`` prints each phase's wall time; the coupler fault aims at
       a one-run row and the quadrature-RF model rows carry no fault (to come with the mode).
     - ``bash .ci/run`` on a fresh clone, timed.
     - ``bash .ci/run`` on a fresh clone took 24 min 21 s with the quadrature-RF benches and the
       coupler's fault in (unit tests 200 s, signoff run of dewmix 1226 s with spec 705 s and
       faults 520 s, the two drawn cores 19 and 12 s); before them 18 min 40 s. conv reads 1.36
       CPU-minutes a run and conv_qrf 1.00 with eight runs at a time. No conv run was made
       cheaper, so the margin to 30 minutes is 5.6 minutes.
   * - D11
     - The LO band's mechanism is frequency-driven (about f^1.4, drive^0.3 to 0.65), not the LO's
       slew, so more attenuation buys little, and the band's points skipped 40 GHz at +3 dBm.
     - major
     - The band target covers 26 and 40 GHz each at -3 and +3 dBm. Project row phase_hold guards
       the mechanism at every corner: the Q channel's phase step against I, with the LO at 40 GHz
       and +3 dBm, for -5 uA into the Q transconductor's bias pin (about -8 % of its sum without the
       loop), at most 0.5 deg.
     - Row phase_hold (quad_phase bench, the bias lines through the sum loop).
     - 0.118 to 0.173 deg, 0.173 at fast_hot (signoff run). With the bias pins fed directly, as in the first drawn core,
       the same step reads 1.11, 0.75 and 1.39 deg at tt, slow_cold and fast_hot (quad_phase with
       hold=0, first drawing).
   * - D12
     - 100 pF LO DC blocks take vbq_pm under 45 deg, and a 100 ns supply ramp takes an IF tail HBT
       over 1.5 V.
     - major
     - Datasheet conditions.
     - No bench.
     - 71.3 deg, 1.43 V at 2 pF, steady supply (signoff run).
   * - Q1
     - The coupler's loop model takes L from the current-sheet expression, which has no metal
       thickness. For one turn of 3 um TopMetal2 it reads 332 pH, where Grover's loop formula gives
       303 pH and the segment sum 304 pH (TopMetal2) and 313 pH (TopMetal1). With L 8.5 % lower the
       first cell read 1.29 deg off quadrature at slow_cold, 85 C and -0.6 dB of balance at
       fast_hot, outside its budget; k +-5 % moves the quadrature about 1 deg.
     - major
     - Not fixed. The EM solve of the drawn coupler sides with the segment sum (see E1), but it
       also shows terms that no loop equation holds (Q2), so the cell keeps its equations until a
       redesign that the EM confirms.
     - block_hybrid; ``make em``.
     - The loops alone in EM (em run): the pair's loops 281.9 and 286.2 pH (288.5 and 296.1 pH with
       the field solved inside the metal), the tails 94.8 to 97.2 pH, against the cell's 332.3 and
       116.4 pH; the gapped segment sum (tools/spiral.py) reads 295.2, 303.9 and 99.2 pH.
       block_hybrid on the cell as drawn (tt, slow_cold, fast_hot at -40 and 85 C, schematic with
       the drawn feeds): quadrature -0.78 to +0.83 deg, balance -0.33 to +0.30 dB, excess loss 0.66
       to 1.10 dB, S11 -15.2 dB or better over 26 to 40 GHz.
   * - E1
     - An independent filament solve of the coupler's geometry put the pair's loops about 15 %
       lower than the current-sheet expression and k near 0.74, the tails 17 to 21 % lower; with
       such values the first cell read up to -0.68 dB of balance at fast_hot and 3.0 to 4.4 deg at
       40.1 GHz.
     - major
     - The EM solve of the drawn coupler decides (``make em``). It confirms the loop figures; the
       corrected equations (the gapped segment sum, k from the EM, the tails' resistance over an
       effective width w + 1.5 t) and a recentred set of MIMs (XCTI 4.74, XCTQ 5.76, XCX1 8.14,
       XCX2 3.46, XCISO 4.68 um) read +0.27 deg and +0.05 dB into the transconductors at tt
       (block_hybrid on a scratch copy), but they do not remove the EM's own offset (Q2), so they
       are not applied. The LO match's loop is not solved yet.
     - ``make em`` (loops run); block_hybrid.
     - Loops: L as in Q1; k 0.7305 (0.7205 solved inside the metal) against the cell's 0.7074;
       tail-to-pair k 0.017, which the cell leaves out. R at 30.1 GHz: loop A 2.50 ohm (3.44 inside)
       against the cell's 3.79 ohm, tails 0.76 ohm (1.07 inside) against 1.71 ohm; the surface
       model reads Q 18 to 30 % high (em run).
   * - Q2
     - The drawn coupler misses its budget in EM. At 30.1 GHz with ISO in 50 ohm and TI, TQ in
       100 ohm, TQ against TI reads -11.24 deg off 90 and +1.43 dB (budget 1 deg and 0.5 dB), excess
       loss 1.58 dB, S11 -14.0 dB; at 26 GHz -12.12 deg and +0.15 dB, at 40 GHz -11.24 deg,
       +3.65 dB and S11 -11.3 dB. The cell's model reads -0.56 deg and -0.07 dB at 30.1 GHz with the
       same ports. With the EM's loop values the model moves only to -1.05 deg and -0.57 dB; taking
       the loops' and feeds' capacitance to substrate out (the model puts it on an ideal ground,
       while the drawing's 2 S/m substrate is tied at two ptaps) moves it to -7.8 deg and +0.26 dB;
       -3.4 deg and +1.2 dB are not explained. A Metal1 fishbone shield under the pair in the EM
       model brought the balance (-0.21 dB) and S11 (-24.9 dB) to the model's but read -17.0 deg,
       with the through path about 27 deg early against the model.
     - blocking (for the quadrature-RF mode as drawn; the qrf rows are met on the cell's model)
     - None yet: the through path's early phase must be found (candidates: the RF underpass 0.85 um
       under loop B's lower side, the RF feed inside the pair and its return, the THRU stub to
       XCX2), the ground under the coupler decided (a shield makes the model's capacitance to
       ground real), the equations of E1 applied and the coupler centred again, then confirmed by
       a new EM run.
     - ``make em``; signoff/pending, qrf-coupler-em.
     - em run: as the failing case (4 um mesh, order 2, surface conductors; the first drawing read
       -11.22 deg at a 3 um mesh and -11.51 deg at 5 um). Shield experiment: ``tools/em.py --only
       coupler --shield``, 36.6 min.
