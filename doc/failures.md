# dewmix: design failures

Each failure met while designing, with its cause and fix. Figures are schematic figures; each names
the bench and corner that showed it (block benches as `signoff sim signoff/dewmix.toml block_NAME`, earlier through a block runner of the project's, the others by
`signoff sim signoff/dewmix.toml BENCH`). The blocks' longer design notes are in `doc/blocks/`.

## dewmix_gm (transconductor)

- **Bias pin left open.** The base line of Q3/Q4 was named `VB` inside the cell while the port was
  `IB`, so the 100 uA never reached the replica: V(IB) read 0.67 V and the stack ran at 10 nA (gm,
  tt). Cause: one net, two names. Fix: the IB pin is the base line itself.
- **Stack current 13 % low** (0.87 mA, gm, tt). Cause: the hand figure for the replica's
  degeneration left out the rppd contact heads and the Q3/Q4 base currents. Fix: Rr 12.5 to 13.7 um
  (1.81 kOhm): 0.99 mA.
- **i_d/V_pin short with Z_in on target** (8.81 mS against 9 mS, gm, tt). Cause: the pin-side
  capacitance shunts the series branch, so Re(Z_in) sits 10 % below the branch's |r + Z_X|, and
  i_d/V_pin follows the branch. Fix: r 78.4 to 74.5 ohm, DC block 1.0 to 0.75 pF: 9.11 mS,
  Re(Z_in) 97.9 ohm.
- **Gmin stepping when hot** (gm, fast_hot and 85 C). Cause: no starting point for the HBTs'
  self-heating nodes; a stand-in device carrying no current stalls the kit's thermal model. Fix:
  `.nodeset` on the bench's terminal and thermal nodes; the stand-in keeps only its conducting device.

- **Sum spread 8.6 % and split 7.2 % over the mismatch set** (currents, tt, 20 samples, with the
  first circuit's cells). Cause: the stack current was set by an undegenerated VBE loop against
  the replica and the Q1/Q2 mirror by VBE alone. Fix: 70 ohm rppd in the emitters of Q1 and Q2
  (70 mV, all that Q3's VCB allows at slow_cold), Rr and r retuned: 5.1 % and 3.2 %.

## dewmix_quad (switching quad)

- **Stack headroom read -0.55 V at 3.135 V, -40 C** (bias, tt). Cause: the bench, not the quad: each
  LO source sat at its sine's starting value (a cosine at its peak) before its delay, so the
  operating point charged the 2 pF DC blocks to +-0.63 V, and when the LO started the bases swung
  0.6 V above VBQ for the DC blocks' 0.2 ns time constant. Fix: every LO source starts from zero,
  Q a quarter period after I (conv and bias): -0.26 V at the same case.
- **Quad VCB -0.306 V at 3.135 V, -40 C, ss/wcs, LO peak** (bias, slow_cold; row headroom, limit
  -0.3 V), with VBQ on the plan's line. Cause: the plan's margin of about 0.1 V at that edge is
  spent by the LO's real peak at the base and the wcs load drop. Fix: VBQ 40 mV under the plan's
  line (dewmix_bias feedback divider 0.483 to 0.490): -0.266 V; the transconductor's Q3, which
  the lower VBQ costs, keeps -0.17 V or better.
- **Emitter-node wiring counted twice** (the transconductor's OP/ON and the quad's EP/EN are one
  net). Fix: counted once, in dewmix_gm.

- **Conversion phase followed the quad's current** (-16.2 deg for -30 % of the sum, quad_phase,
  tt, with the first circuit's cells), which turned 20 % of the mismatch samples past 3 deg of
  phase error. Cause: at 0.32 V pk on the bases the emitter pair must follow the rectified LO at
  about 60 V/ns, more than 1 mA can drive into its capacitance, so the pair starved at every LO
  crossing and its delay depended on the current. Fix: an 8 dB resistive LO attenuator in the
  quad (the pin still sees 50 ohm): -3.6 deg for -30 %.
- **A 6 dB attenuator with 50 mV of mirror degeneration missed phase_err_mc** (3.55 deg, sample
  12, conv, tt, 20 samples, schematic; the first of the recorded attempts). Cause: too little of
  both, and the conv reading then still carried a settling term (see Benches and measurement).
  Fix: 8 dB and 70 mV (the second attempt).

## dewmix_ifamp (IF amplifier)

- **No room for the tail** (by hand, before the first run). Rf ties the input to the output at DC,
  leaving V(OUT) - VBE1 - VBE2 = 0.2 V for the tail at 3.135 V, -40 C. Fix: 2.2 k rppd from VCC
  into each input node; its current flows on through Rf, so the inputs sit 0.35 V above the
  output, a level shift in the loop set by a resistor ratio.
- **Z_in 59 ohm at 100 MHz with Nx=6 in the pair** (ifamp, tt). Cause: npn13G2's emitter
  resistance (28.5 ohm / Nx) is as large as 1/gm at 2.5 mA. Fix: Q2/Q3 Nx=10, Q1 Nx=2: 53 ohm.
- **Phase margin 35 deg, 6.5-7.5 dB of closed-loop peaking near 10 GHz** (ifamp_loop, tt, no
  feedback capacitor). Cause: the input node (quad 30 fF plus 140 fF of MIM bottom plate) and
  the output node put two poles near 4 GHz inside a loop gain of 4.5. Fix: Cf = 18 fF across Rf:
  71 deg, 0.1 dB of peaking.
- **Reference device at VCE 1.54 V** (ifamp, tt). Cause: in a beta-helper mirror the reference
  collector sits at VBE_H + VBE_R, 1.85 V cold. Fix: 5 k in its collector.
- **Beta helper at VCE 1.72 V (fast_hot), then saturated at 0.14 V (slow, 85 C) once its collector
  resistor was enlarged.** Cause: its current runs 25-36 uA with beta; one resistor cannot hold
  both ends. Fix: a diode-connected HBT plus 24 k in its collector.
- **Coupling corner 25.4-27.9 MHz with 20-23 pF** (ifamp, 3.465 V at -40 C, fast at -40 C). Cause:
  the quad's rsil loads fall to 230 ohm cold at bcs and the MIM 10 % at bcs. Fix: 28 pF a side
  (4 x 68 x 68 um MIM: MIM.g limits one device to 5625 um^2).
- **Output DC at 2.000 V (slow, 85 C) and 2.607 V (fast, -40 C)** with the tail set by IT alone.
  Cause: D = I x R_C = 1.0 V moves +-10 % with rppd, on top of the +-0.165 V supply. Fix: 97 k from
  VCC into the reference emitter, so D rises about 10 % per volt of supply: 2.05-2.56 V at all six
  runs. 24 % of the tail then follows VCC rather than IT, by design.

## dewmix_buf (output buffer)

- **Follower VCE 1.88 V at 3.465 V, -40 C with RF at -10 dBm** (bias, tt). Cause: the collector
  resistor (280 ohm) moved its drop with the signal current, against the output, so VCE swung by
  the output swing plus the resistor's: 0.46 V on top of 1.48 V. Fix: a diode-connected HBT in
  place of the resistor, a level shift of one VBE whose drop barely moves with the signal.
- **Reference device at VCE 1.7 V** (bias, tt at 3.465 V). Cause: the beta helper holds IB two VBE
  above the reference's emitter. Fix: 5 k in the reference's collector, as in dewmix_ifamp.
- **Sink VCE 1.67 V at 3.465 V, 85 C with the IF swing** (bias, tt), then 1.57 V (bias, fast_hot)
  with 0.45 V of degeneration and 1.495 V with 0.55 V. Cause: the sink takes the output's whole
  height less its degeneration, and the fast corner's output sits highest. Fix: 0.62 V of
  degeneration (310 ohm, the reference's 6.62 k to match): 1.43 V.
- **Beta helper saturated (VCE 0.02 V, buf, slow_cold) once the degeneration rose**, then 1.53 V at
  fast_hot with a smaller collector resistor. Cause: IB rose with the degeneration while the
  helper's collector resistor dropped a fixed 1.2 V; one resistor could not hold both ends, and IB
  came near the bias block's compliance (VCC - 0.8 V). Fix: the helper is gone; a plain diode
  reference puts IB at VBE + 0.66 V, and the sinks' base current (about 8 uA) costs 7 % of their
  2 mA, which the 0.5 mA pk the load needs leaves room for.

## dewmix_bias (bias block)

- **VBQ latched near VCC** (bias block bench, fast_hot: 3.41 V). Cause: the Brokaw pair's collectors
  hung from 30 k resistors; with its base node pulled high the pair saturated and lost the sign of
  its output. Fix: NPN cascodes on the pair, their bases on a divider tap at 0.75 VBQ.
- **Start-up stalled** (slow_cold: VBQ stuck at 1.89 V 14 us after the ramp). Cause: the start-up
  device stopped conducting before the pair came alive. Fix: its base moved to the IREF node.
- **Beta-helper VCE 1.46 V** (fast_hot). Fix: collector resistor 60 to 69.4 k: 1.29 V.
- **VBQ rang** with a 0.34 pF Miller capacitor (45 deg margin, 43 % overshoot on a 100 uA step,
  fast_hot). Fix: 1.0 pF with 330 ohm in series: 80-86 deg.
- **VBQ temperature slope too shallow** (-0.82 mV/K against -1.04). Cause: too much PTAT weight
  against the pair's VBE slope at 20 uA. Fix: divider gain 2.00 to 2.07, R2 || Rd 4.35 to 3.6 k.

## dewmix_sumloop (sum loop)

Figures from `signoff sim signoff/dewmix.toml currents`, `loop` and `startup` on the extracted core
(the drawing before the wiring was redrawn).

- **Loop gain of 4 with the first input pair** (gm_sum_spread 1.94 %, currents, tt, 20 samples).
  Cause: a 40/4 um HV NMOS pair sat in strong inversion at 1.43 V of VGS with body effect. Fix:
  400/2 um, near weak inversion: loop gain 6.0 to 6.6 over the corners and 0.72 %.
- **Every mismatch sample drew new numbers** when the loop's instance stood before the core in
  `dewmix` (sample 1's I split went from 3.92 % to -4.96 %). Cause: the simulator draws mismatch in
  instance order. Fix: the loop is the last instance, so the other blocks keep their draws and the
  sample numbers still name the same draws as before the loop.
- **Start-up stalled** (startup, fast_hot at 85 C, the 100 ns ramp, 104 ns in). Cause: with the
  sense capacitors between the two sense nodes alone, those nodes lagged VCC by 1.2 V while it
  ramped and starved both transconductors. Fix: the capacitors return to VCC, from which the quads'
  outputs hang. The stall then moved to the bias block's beta helper at the same instant, the
  regulator's known entry point, and the fast ramp's step limit went from 2 ns to 1 ns.
- **The startup bench's reference point failed at two corner crossings** (fast HBTs with slow
  passives at 85 C and 3.135 V, and fast and hot at 3.135 V, 85 C; make crossings): the steered
  operating point ran out of gmin and source stepping, and the run printed nothing. Cause: the
  bench's .nodeset steered the bias block only, and the sum loop's nodes started far off. Fix: the
  sum loop's sense, tail and mirror nodes and the bias lines in the .nodeset (values from a
  converged neighbouring point): both read 0.004 mV or less, and the signoff corners did not move.
- **The sums read 2e-8 mA** on the first draft (currents, tt). Cause: the bias lines BI and BQ
  reached no diode, so the tail mirrors had no reference. Fix: an HV NMOS diode on each line.

## dewmix_hybrid (coupler of the quadrature-RF mode)

Figures from `signoff sim signoff/dewmix.toml block_hybrid` (schematic, the project's loop model)
unless a line says otherwise.

- **The coupled pair alone could not step 50 ohm to 100 ohm** (a nodal search on ideal elements at
  30.1 GHz). Held to 90 deg and 0 dB, the best set left the isolation at -10.5 dB, so 0.41 dB went
  into the isolated port with lossless elements. Cause: two coupled loops with ground and cross
  capacitors alone cannot change the impedance level. Fix: the pair at 50 ohm with a tail loop and
  a MIM to ground on each output.
- **Quadrature off centre into the transconductors** (three corners at -40 and 85 C). Centred on
  100 ohm loads, the transconductors read -0.03 to +0.85 deg (slow_cold at 85 C worst). Cause:
  their input is not 100 ohm real, and each output shunt turns its branch 0.53 deg per fF. Fix:
  XCTI 4.27 to 4.21 um: -0.42 to +0.40 deg.
- **The bench's first figures were misread** (tt). ngspice's K element reports M as its
  `coefficient`, not k; `@r[resistance]` is the nominal value, so R(T) is built from tc1, tc2 and
  `temper`; a band mask on the complex frequency vector read 0 and now uses `real(frequency)`.

- **The LO match was sized for a plain 25 ohm load** (dewmix_qrf, block_lo_match, tt, extracted
  qrf core). The first cut (a 130 pH loop, 12 um wide) read 14.1 dB of return loss at 30 GHz and
  0.0841 V pk at the bases. Cause: the core's drawn LO branches and the quads' base capacitance make
  the load 25 ohm in parallel with a capacitance, so the series loop must supply more reactance.
  Fix: the loop sized in block_lo_match, 175 pH and 15 um wide for less loss: 27.2 dB and
  0.0855 V pk. At fast_hot the bases still swing only 0.0815 V pk (signoff/pending, qrf-top).
- **The drawn feeds were not in the model** (block_hybrid, tt, on the first drawing). A one-turn
  loop ends beside its start, so each branch needs about 180 um of track between its loop end and
  the core's pin, and RF about 163 um from the pad landing to loop A. With those feeds modelled on
  the first drawn geometry, the coupler read -2.86 deg and 1.33 dB at 30.1 GHz. Fix: the feeds are
  in the cell as equations of their drawn geometry (dewmix_lead for RF, dewmix_hairpin for each
  branch's lead and return, with their mutual inductance and sidewall capacitance), and the tails
  were centred again (62.5 um loops, XCTI 3.38 um, XCTQ 4.81 um): -0.78 to +0.83 deg and -0.33 to
  +0.30 dB over the three corners at -40 and 85 C.
- **DRC on the first drawing** (signoff/dewmix_hybrid.toml). TM1.b at the output shunts' tabs, which
  stopped 0.8 um short of their plates, and TM1.a at XCX2, whose PCell draws only 1.26 um of
  TopMetal1 on a 2.04 um MIM. Fix: each tab overlaps its plate, and a neck covers the whole plate.

- **The drawn coupler misses its budget in EM** (em run, 30.1 GHz, ISO in 50 ohm, TI and TQ in
  100 ohm): -11.24 deg off quadrature and +1.43 dB, where the cell reads -0.56 deg and -0.07 dB.
  Causes found so far: the current-sheet L reads 15 to 20 % high on one gapped turn, and the model
  puts the loops' and feeds' substrate capacitance on an ideal ground, while the drawing's substrate
  is lossy and tied at two ptaps (together about 7 deg); -3.4 deg and +1.2 dB are not explained.
  Not fixed yet: the review table, Q2, lists the steps.

## Benches and measurement
- **startup stalled at the end of the 100 ns supply ramp** ('timestep too small' at the bias
  block's helper Qh, startup, tt). Cause: the ramp's sharp corner. Fix: the supply source works
  through 0.1 ohm into 100 nF of board decoupling, which rounds it.
- **startup stalled in the bench's reference source** (startup, slow_cold). Cause: a hard min/max
  limit on the 100 uA source, then an exponential limiter that overflowed on wild Newton trials.
  Fix: a bounded tanh compliance (the source gives out as IREF nears VCC).
- **startup stalled on the slow ramp near 2.45 V, hot** (startup, tt at 85 C), where the regulator
  snaps into regulation and Qh leaves saturation. Fix: a 10 ns maximum step, not 50 ns.
- **Further stalls where VBQ enters regulation at 85 C** (startup, tt and two crossings).
  itl4 = 100 and maxord = 2 did not help. Fix: abstol 1e-11 and vntol 1e-5: 33 of 33 runs complete.
- **An aborted transient still printed a figure** (216.5 mV, startup, fast HBTs with slow passives
  at 3.135 V, 85 C; sign-off voided the run). Fix: vbq_err_mv is printed only when both transients
  reach their end time.
- **The design line taken from v(vcc) = 0** when a failed operating point fell back to a transient
  one (startup). Fix: the line uses the vdd parameter.

- **Gain and phase read through a settling transient** (conv, tt mismatch samples: gains 9 to
  16 dB, phase error up to 26.5 deg; nominal 0.8 deg). Cause: the window began 5 ns after the
  start, inside the IF coupling network's 11 ns time constant and the HBTs' 5 ns thermal one; the
  drift of the outputs through the window leaks into the single-bin DFT (a least-squares fit
  with a sloped baseline took the worst sample's Q gain from 9.0 to 13.3 dB). Fix: 34 ns of
  settling before a 10 ns window, at a 1 ps step: nominal phase error 0.05 deg, and what remains
  over the mismatch set is the circuit's (see signoff/pending).
- **The bias bench took 3.5 minutes for 3.3 ns** (bias, tt). Cause: the VCB and VCE of 69 HBTs were
  one nested `min()`/`max()` expression in a `.meas ... par()`, evaluated as a behavioural source
  at every time step. Fix: the generated probes take vecmin/vecmax of node vectors once, after the
  transient: 32 s.
- **Supply power printed as 'failed'** (bias, tt). Cause: a `.meas ... param=` naming the parameter
  vdd is evaluated a second time after the run, where ngspice no longer substitutes it. Fix: the
  power is the average of -i(VCC) x v(VCC), measured in the control section.
- **Loop bench gave no margin** (loop, tt). Cause: vectors of an earlier AC plot are not visible
  once the next run opens its plot. Fix: each margin is kept in a control variable.
- **A measurement window a rounding short of the record** (quad block bench, tt). Cause: ngspice's
  first saved point lies just after the transient's start time. Fix: the record starts 0.1 ns
  before the window; extract.py allows a millionth of the window for the last point.
- **The first planted wiring slip crashed instead of failing** (the transconductor's bias line
  tied to VBQ; faults, tt at -40 C). Cause: the slip drew tens of mA through the transconductor
  out of the VBQ regulator, and ngspice stopped with 'timestep too small' at the first time
  point; a crash is no catch. Fix: the planted slip is the I quad's LO terminations returned to
  VCC instead of VBQ, which simulates and fails row headroom (-0.69 V, bias, tt).
- **.noise ran nothing** (nf, tt). Cause: a save list naming only node voltages leaves the noise
  analysis nothing to keep. Fix: the save list is set after the noise runs.
- **The IF noise plot written twice** (nf, tt). Cause: a one-point sweep makes no integrated-noise
  plot, so the second run is `noise2`, not `noise3`. Fix: each plot is written right after its run;
  measure/noise.py checks each file's plot name and frequency.
- **The pin-transfer file had one row** (nf, tt). Cause: ngspice drops the end point of a two-point
  linear sweep. Fix: `ac lin 3 29.9e9 30.1e9`.
- **Raw file refused: a name given twice** (nf, tt). Cause: the compiled MOS model gives two of its
  noise sources one name. Fix: repeated names are allowed among sub-sources (not counted) and
  refused among devices and totals.
- **The IF noise group named instances that had gone** (nf, tt). Cause: the top level moved each IF
  channel into one instance (XCHI/XCHQ). Fix: the group names `xdut.xchi`; the check that each group
  finds a noisy device caught it, and stays.
- **Method line cut short** (nf, tt). Cause: the control language reads commas and semicolons in an
  unquoted echo as separators. Fix: the line is quoted.
- **conv's phase error carried a settling term on mismatch samples** (conv, tt, 20 samples,
  schematic): a single window at 35 to 45 ns read sample 3 at -2.49 deg where the settled circuit
  gives -1.00 deg (a window at 75 to 85 ns of an 85 ns run). Cause: the LO's start moves the quads'
  differential output by tens of mV on a mismatched sample, and the IF coupling capacitors relax
  that step with about 11.5 ns; the decaying offset leaks into the 100 MHz bin. Fix: three windows
  from 25 to 45 ns, 5 ns apart, averaged 1:2:1 (measure/extract.py, --stagger), where the leak
  alternates in sign: within 0.09 deg and 0.01 dB of the settled figures on every sample.
- **A least-squares fit of the tone with a polynomial trend read the phase 3 to 39 deg wrong**
  (a conv record, tt, while choosing the fix above). Cause: over one IF period the polynomial and
  the window's own harmonics are nearly the same functions, so the fit was ill-conditioned and the
  other IF products leaked through it. Fix: dropped for the staggered windows.
- **The s11 and nf hold left the quads 2.7 % unswitched** (split 0.973, s11, tt) once the LO
  attenuator was in. Cause: the 0.6 V hold gave 0.12 V base to base behind the attenuator. Fix:
  1.5 V, which gives 0.3 V base to base again (split 0.99997, nf, tt, extracted core).
- **The nf estimate lost its groups on the extracted core** (nf, tt). Cause: the extracted netlist
  is flat and renumbers resistors and MIMs (X0 to X29), so `xdut.xcore.xqdi.xrlp` and the
  transconductor's resistors had no name. Fix: measure/noise.py reads the netlist in the run folder
  and takes a renumbered device into a group by the nets it touches (`xdut.xcore(dewmix_core)[oip,oin]`
  for the I loads); flattened HBT names match with '_'. The check that every entry finds a noisy
  device caught it, and stays.
- **quad_phase stepped the wrong currents on its first run** (quad_phase, tt). Cause: ngspice's
  `vector(7)` holds 0 to 6, not zeros. Fix: `0*vector(7)`.

- **bias, s11, nf and currents failed under `--schematic`.** Cause: they named the extracted core's
  flat devices (`xqdi_xq5`), which the schematic names by level (`xqdi.xq5`), so the README's
  schematic column came from a hand-made copy. Fix: one operating point with both spellings of a
  switch saved sets `core_sep`, which every probe below the core's cells uses, the generated stack
  probes and the model's core deck too. The nf groups walk the core's cells on the schematic. A
  core found in neither view or in both leaves `core_sep` unset and the run fails.
- **A shared include could not choose the view.** In an included control block ngspice mangled
  `( $&vec )` and `$#var` ("bad set form"). Fix: the block sits in each deck's own control block,
  and tests/test_stack_probes.py holds the copies equal.

## Layout (layout/dewmix_core.py)

- **LVS refused the schematic: dewmix_gm defined twice, in different ways.** Cause: sign-off
  follows `.include` lines in schematic files, and copies of the cells stripped of their wire loads
  pulled in the unstripped ones. Fix: the wire loads left the core's cells once the core was drawn,
  and the schematic key is the cells themselves.
- **`make layout` said the target was up to date.** Cause: the target shares its name with the
  folder layout/. Fix: `layout` and `layout-png` are phony.
- **A stale GDS could be judged.** Cause: when the script stops on an error the last GDS stays.
  Fix: `make layout` deletes it first.
- **The script met devices it had no place for** after the transconductor and quad gained the
  emitter resistors and the LO attenuator. Fix: table rows for them; sizes and `.subckt` parameter
  defaults are read from the cells, and the script stops on a device, size or `m` it does not know.
- **The PNG showed the devices' own texts over the plan.** Fix: texts below the top cell are
  dropped before rendering (layout/png.py).

- **The redrawn core lost its input match on the first run** (s11 -8.48 dB at slow_cold and 40 GHz,
  extracted core, r 62.4 ohm, 0.75 pF). Cause: a 16 um TopMetal RF tee over a Metal3 ground strap
  and a 2.9 um landing on r's lower head added about 8 fF at the pin and 2 fF on N1, which took the
  pin's real part at 40 GHz from 38.8 to 33.4 ohm. Fix: a 6 um tee with nothing under it, the DC
  block placed by its size beside the axis, a 1.5 um N1 landing, and r (l 1.3 to 2.0 um) and the
  block (15 to 19 um) swept on the extracted core: r 51.2 ohm, 0.43 pF, -10.33 dB worst (fast_hot).
- **DRC refused every via array as off grid** (via1_drw_Offgrid, 160 places). Cause: arrays centred
  on their pads put the cuts on a 2.5 nm grid. Fix: array origins snap to 5 nm.

## Model and model bench (model/, benches/model/)

Figures here come from `signoff sim signoff/dewmix.toml model --corner C` on the extracted core,
unless a line says otherwise.

- **The core deck stopped on its first run** ("too few parameters for rppd"). Cause: the resistors
  that end the buffers' bias lines in benches/model/core.sp had two terminals; the kit's rppd has a
  body terminal as well. Fix: three terminals.
- **A weak probe tone compressed less than the strong tone** (a 29.7 GHz probe 20 dB under a
  30.1 GHz tone, the whole channel, tt, -30 to -10 dBm). A memoryless cubic would compress the probe
  by twice the strong tone's own share; at -10 dBm the probe lost 0.12 dB and the strong tone
  0.18 dB. Cause not pinned down (the tones' 400 MHz beat reaches the bias and the coupling
  network, which a memoryless cubic does not have). Fix: the probe was dropped, and the cubic comes
  from single-tone compression at -16 and -10 dBm against -30 dBm, each level read alone and then
  fitted. Single-tone compression predicts 6.8 dBm of IIP3 at tt, and two equal tones on the
  transistors (benches/model/twotone.sp, 30.2 and 30.3 GHz) read 6.2 to 8.0 dBm from -30 to -6 dBm
  a tone (make datasheet).
- **The chain's upper corner read 3.9 % high** (6.23 GHz for a 6 GHz pole, tests/test_model_bench.py
  on a generated first-order case). Cause: the log-frequency interpolation at the upper -3 dB
  point paired each magnitude with its neighbour's frequency. Fix: paired correctly. The corner
  moved from 6.39 to 6.65 GHz at tt; the model's gain at 100 MHz did not move, because ZT is set
  so that the chain's magnitude there is the AC run's.
- **The testbench's IIP3 check failed on a strongly compressing set.** Cause: it compared the
  reading at -25 dBm a tone with the cubic's extrapolated intercept, while each fundamental there
  was already compressed by (9/4) A3 a^2; with the buffer-sink fault (A3/A1 about 100 times the
  clean one's) the difference passed the 0.2 dB allowed, and a failed testbench is a crash of the
  bench, not a reading. Fix: the two tones sit at -35 dBm and the check compares against what the
  cubic gives at that level (compression and the chain's slope included), within 0.05 dB.
- **The testbench's empty bin caught the tones** (a bin at 105 MHz, tb_dewmix_model, typical set).
  Cause: 105 MHz lies half a bin off the 10 MHz grid of the 100 ns window, so the 100 and 110 MHz
  tones leak into it only about 4 dB down. Fix: the floor is read at 80 and 130 MHz, on the grid,
  where no product of the tones, the LO and the sample rate falls. The floor there is set by the
  coupling high-pass's start-up, so a set with F_HP under about 5 MHz would need a longer settle
  than the 150 ns used.
- **The planned model fault did not fail its row.** The buffer's sinks starved by a decade of
  degeneration (45.1 um of rppd for 4.51 um, about 0.2 mA a sink) gave iip3 -5.3 dBm at tt,
  -6.1 dBm at slow_cold and -4.2 dBm at fast_hot, against the row's -8 dBm. Cause: a limiter's
  cubic reading has a floor. Whatever the levels, the fitted intercept of a hard clip at pin level
  L stays above about 3 L, and a 0.2 mA sink clips at about 0.2 V of differential output, 42 mV at
  the pin, which works out near -7.7 dBm. Fix: the planted slip is the decimal point lost (451 um),
  about 25 uA a sink. It gives -9.0, -9.2 and -8.8 dBm, and cubic_fit reads 177 to 222 %.
- **The testbench's fixed 150 ns settle failed a low coupling corner** (a held-out set with F_HP at
  1 MHz, and a 2 MHz case). Cause: the coupling high-pass's start-up decays with 1/(2 pi F_HP), and
  150 ns is 1.9 time constants at 2 MHz and 0.9 at 1 MHz, which left the empty bins 5 dB above the
  IM3 product. Fix: the testbench settles for twelve time constants, at least 100 ns. Ten left only
  42.7 dB of floor margin on the bench's tt set and moved iip3 by 0.02 dB; twelve leave 60 dB.
- **Three compression levels made model_qrf too dear** (model_qrf, tt). With -16 and -10 dBm as in
  the dewmix mode it cost 7.03 CPU-minutes against 8.67 for model, which would put the two benches
  at 20.7 to 26.6 CPU-minutes for three corners. Fix: -10 dBm alone, since the -16 dBm level moved
  the cubic by 0.07 % and IIP3 by 0.003 dB. It now costs 0.655 times model.
- **The Verilator-Icarus comparison missed wrapped phases** (tests/test_model.py). It wrapped only
  figures whose names end in `_deg`, which missed `rf_i_deg_f1`. Fix: `_deg` anywhere in the name.

## EM flow (tools/em.py)

- **Palace found no excitation.** Cause: gds2palace took KLayout's context cell as the top cell, so
  the ports were lost. Fix: the EM model's GDS is written without context information.
- **gmsh meshed for over ten minutes** on about 4,000 single via cuts. Fix: each via array is
  merged into one block (2 um, with a fill-factor correction of its conductivity); the build takes
  38 s.
- **A good run was failed** on the error estimator's own unconverged solve. Fix: only an
  unconverged field solve fails the run.
- **The memory figure read 7.5 MB.** Cause: the sampler watched one process group, not the MPI
  ranks. Fix: it sums every descendant process.
- **MIMs redrawn at new sizes in the EM model stopped Palace** (its Jacobi smoother met a
  non-positive diagonal). The cause was not found, and the option was removed.

## Planted faults and the tests

- **The coupler's fault patch stopped applying** (CI on a fresh clone: "1 out of 1 hunk FAILED", so
  the faults check failed and the signoff run read SIGNOFF FAIL). Cause: the cell's pair was
  renamed onto the RF lead's far end (RFE) when the drawn feeds went into the model, and the patch
  still named the old line. Fix: the patch regenerated on the drawn cell; on a patched copy the I
  channel reads -4.7 dB at tt (conv_qrf), failing qrf_function_tt. The layout script's connection
  check also refuses that slip, since the drawing no longer matches the patched schematic.
- **The unit tests failed to collect on a fresh clone, once in two runs** (tests/test_hybrid_layout.py,
  four workers): "No such file or directory" for rfcmim_code_pre.py in the temporary folder. Cause: the kit's PCell
  library writes its preprocessed modules under fixed names in the temporary folder and deletes
  them, so two workers importing it at once collide. Fix: layout/dewmix_core.py gives the import a
  folder of its own.
