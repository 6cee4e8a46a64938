.. ---------------------------------------------------------------------------
.. design_review.rst    Review of the plan: failing cases and fixes
.. ---------------------------------------------------------------------------

=====================================
Wideband LNA: Design Review
=====================================

1. Review Findings
==================

Before circuit work the plan was checked against the specification alone, by
working concrete cases through it by hand: headroom, range, stability and
start-up at the worst corner, and the budgets. A second check of the plan added
cases C1 to C4, and each was then run in the shortest simulation that could
show it. The table below gives each failing case, its severity, the fix or the
reason for none, and the test or run that covers it. The runs named here are
described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PD pair at 50 uA per side gives g3a nine times too large and a
       loop gain of 0.38, which moves the gain by 4 dB between modes.
     - high
     - PD at 5 to 10 uA per side, loop gain at most 0.1.
     - rows iip3, pd_lift, pd_loop_stability; ac prints gain_step_db
   * - R2
     - g3a of a weak-inversion device scales as I/T^3, so a fixed or PTAT
       current leaves the residual IM3 far above 20 % at the temperature
       extremes.
     - high
     - PD bias law chosen from a schematic sweep of the PD-off IM3 at -40,
       27 and 85 C (design notes, Section 3).
     - rows iip3 at every corner, iip3_mismatch, function
   * - R3
     - Two tones of -20 dBm each clip the output at ss_cold, so IIP3 would
       be read in clipping.
     - high
     - Two-tone levels of -40 and -30 dBm per tone, slope printed, and the
       method's floor shown 20 dB under the measured IM3.
     - twotone and pdlift benches (im3_slope, im3_floor_margin_db),
       tests of measure.twotone
   * - R4
     - Two cascaded 6 GHz poles droop 1.35 dB at 2.5 GHz; at ss_hot the
       ripple reaches 1.75 to 2.3 dB.
     - high
     - Poles at 8 GHz or above at tt, M2 at gm/Id near 10, loop gain at
       most 0.1.
     - row gain_flatness at every corner in both modes; the poles sit at
       5.4 (x), 4.7 (y) and 10.9 GHz (output) at tt, pending
   * - R5
     - At ss_cold the output sat at 0.42 V or below, leaving too little
       downward swing for the two-tone test.
     - medium
     - Output at 0.5 V or more at ss_cold, switch Vgs of 1.0 V or more.
     - row iip3 at ss_cold; the output sits at 0.52 V at ss_cold
       (design notes, Section 2.1)
   * - R6
     - A single-gate Tian probe measured neither the differential nor the
       common-mode loop.
     - medium
     - Loop gain from double injection at both PD drains, differential and
       common mode, at most -6 dB from 0.01 to 20 GHz.
     - row pd_loop_stability
   * - R7
     - Supply and ground bond wires with undamped decoupling resonate in
       band at about 119 ohm.
     - medium
     - Damped decoupling (lna_decap) under 20 ohm from 0.1 to 10 GHz,
       common-mode loop probe, largest spur of the function bench printed.
     - rows supply_impedance, spur, pd_loop_stability
   * - R8
     - The noise budget left out the loads' full share and the coupling
       divider.
     - medium
     - Budget corrected, coupling caps at least ten times the gate.
     - rows noise_figure, noise_figure_stretch
   * - R9
     - Ls modelled as a series resistor put 29 to 39 ohm in M1's bias path.
     - medium
     - Ls with a DCR of 1 ohm and Rp = Q w L in parallel.
     - the shared bench environment; row power
   * - R10
     - Gate-bias time constants of 56 ns made the function bench 310 ns
       long and CI 42 minutes.
     - medium
     - Bias time constants of 15 ns or less, a function run of 110 ns.
     - row function; CI wall time in the README
   * - R11
     - With en low the outputs sit near vdd - Vth3, not near vss.
     - low
     - Modes described accordingly.
     - function bench, which starts with en low
   * - C1
     - The x and output poles make the PD's IM3 lag the main path's, which
       limits the lift to about 4 dB.
     - high
     - Held: a plain coupling left the PD's IM3 about 30 degrees behind.
       The PD gate coupling is now a high-pass near 1 GHz whose phase lead
       lines the two up, and a common-mode capacitor on vbpd keeps the
       outputs' even-order common mode off the PD gates. The IM3 lines sit
       within 6 and 13 degrees, and the lift is 6.31 dB.
     - rows pd_lift and iip3
   * - C2
     - At -30 dBm per tone the PD pair leaves its cubic range.
     - medium
     - Did not hold for this design: the PD runs at 5.1 uA with its gate
       drive trimmed to about 0.8, and its IM3 contribution rises 30.4 dB from
       -40 to -30 dBm per tone. IIP3 with PD on is 1.73 dBm at -40 dBm and
       1.31 dBm at -30 dBm at tt.
     - twotone bench, im3_slope
   * - C3
     - A self-biased PD bias cell that never starts passes the function
       bench.
     - medium
     - The PD current is mirrored from ibias, so the bias has no
       zero-current state. The function bench also holds the PD bias at
       its operating-point value after start-up.
     - row pd_bias_start of the project's own configuration
   * - C4
     - A single-tone AM-AM sweep cannot give the model its IIP3 with PD on,
       because AM-AM sees only the in-phase part of the residual.
     - medium
     - Not built yet: the model must take complex a3 and a5 from a sweep
       that records output phase as well as amplitude.
     - pending item model

2. Review of the First Landing
==============================

The landed circuit was read block by block and run on a clean clone, and its
failing cases were shown on the committed benches (schematic). The table below
gives each case, its severity, the fix or the reason for none, and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The PD held only at tt. The lift was 6.3 dB at tt and 1.7 to 4.2 dB
       at the other corners, and IIP3 with PD on stood 0.33 dB over its
       limit at ss_hot, because a PD current held constant from the
       reference follows neither end of the main path's IM3.
     - high
     - Per-block IM3 shares first (design notes, Section 6.1), then a PD
       current from a weak-inversion PTAT cell with unit-finger replicas
       (design notes, Section 7). The strength now tracks; the phase of the
       PD's IM3 still follows the R and C corner, and the rows it leaves
       missed stand in the pending list.
     - rows iip3, pd_lift and the own row pd_lift_corners at every corner
   * - S2
     - ff devices at 1.62 V and -40 C with R and C high gave -8.3 dBm with
       PD on, and at 85 C the PD cost 3.7 dB.
     - high
     - Every crossing was run (design notes, Section 5). Each crossing that
       misses a row is a corner of ``signoff/lna.toml``.
     - the added corners of ``signoff/lna.toml``
   * - S3
     - Twenty mismatch samples at ss_hot reached -6.14 dBm.
     - high
     - ``make mismatch`` runs twenty samples at the worst corner with a
       seed of its own (design notes, Section 8). On the extracted core the
       worst corner is now ss_cold, where the nominal misses and all twenty
       samples miss with it (sigma 0.10 dB); the row iip3 stands pending.
     - ``make mismatch``, recorded
   * - S4
     - Flatness had 0.13 dB of margin at ss_hot, resting on neutralisation
       peaking, and drawn wiring loads x, y and the outputs.
     - high
     - The core is drawn and every row runs on the extracted core. The
       drawn node capacitances were read before the bandwidth was retuned
       (design notes, Section 9.2). Four attempts took ss_hot from 3.91 to
       2.28 dB; the row stands pending there and at two crossings.
     - row gain_flatness on the extracted core at every corner
   * - S5
     - The neutralisation capacitors close a loop that no bench showed.
     - medium
     - The loop bench breaks it, differential and common mode. The
       common-mode loop reached +6.3 dB at ff_cold (negative-feedback
       phase, no oscillation seen), and +9.1 dB after the bandwidth retune
       raised Cn; the own row stays pending after three attempts (design
       notes, Section 4.2).
     - own row neutral_loop_stability
   * - S6
     - On a fresh clone ``make`` printed 11 rows as not measured and passed,
       and ran its benches one after another.
     - medium
     - ``make`` builds its own Python environment from
       ``requirements.txt``, runs every bench in one ``signoff sim -j``
       call and fails on a row that was not measured.
     - ``make`` on a clean clone with an empty HOME
   * - S7
     - The sign-off reads devices with ``ngbehavior=hsa``; the design notes
       did not say which mode the tuning runs used.
     - medium
     - ``benches/.spiceinit`` holds the mode; the earlier tuning figures are
       marked as made without it (design notes, Section 1).
     - every later tuning run
   * - S8
     - The bias replicas were single fingers of fitted width at Vds = Vgs.
     - medium
     - Every replica is a whole number of its core device's unit fingers,
       and the CS and CD replicas sit under replicas of the devices above
       them, so their drains follow the core's.
     - rows at every corner and in the mismatch samples
   * - S9
     - M3 with its body on its source needs its own p-well in deep n-well,
       whose capacitance the schematic lacked.
     - medium
     - M3 is drawn in four p-wells of one deep n-well; the extraction
       carries the well capacitance (29 fF from each output to vdd).
     - every row on the extracted core

3. Review of the Post-Distortion Bias Change
============================================

The PD bias change (a PTAT law and unit-finger replicas) was reviewed before
it was built, by working concrete cases at the worst corners on its scratch
circuit (schematic). The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - At ss_cold the nominal IIP3 with PD on falls to -5.63 dBm, and 3 of
       20 mismatch samples fall below -6 dBm (worst -6.19 dBm). The first
       landing's samples there held (worst -5.96 dBm). Scaling the PD
       current by 0.8 or 1.2 does not clear it, so the cause is the phase
       of the upper IM3 line at high R and C, not the bias.
     - high
     - None in the bias law. A phase network that tracks R and C was
       sought next (design notes, Section 7).
     - ``make mismatch``; row iip3 at ss_cold
   * - P2
     - At the crossing ff, 1.98 V, -40 C with R and C high, IIP3 with PD on
       is -10.13 dBm (-13.03 dBm off), and no PD current reaches -6 dBm.
     - high
     - None in the bias law; the crossing is a corner of the configuration,
       and the row stands pending with its figure.
     - row iip3 at that corner
   * - P3
     - The law was scored on best currents taken from the first landing's
       circuit, which do not hold for the changed one.
     - medium
     - The scores are kept as the reason for the choice, and the delivered
       circuit's own best currents are recorded (design notes, Section 7).
     - design notes
   * - P4
     - The PD current rises 17 to 20 % from 1.62 to 1.98 V at fixed process
       and temperature, half of it from the PTAT cell and half from the
       PMOS copy's and M5's drain voltages.
     - low
     - Stated in the law's description; no row fails from it.
     - rows iip3 at the 1.62 and 1.98 V corners
   * - P5
     - The CD replica's follower copy enters triode at 1.98 V, so M4's
       current rises 32 % from tt to ff_hot.
     - low
     - Stated; power is a row at tt only (34.6 mW).
     - row power
   * - P6
     - Two statements of the PD current at ss_cold disagreed.
     - low
     - Corrected in the design notes.
     - design notes

4. Review of the Drawn Core
===========================

The drawn core, its bias and the model were read and run on a clean clone.
Figures are extracted unless they say schematic, from ``signoff sim`` at the
corners named, on the committed circuit or on a scratch copy where the case
says what was changed. The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The drawn core lost its bandwidth. At ss_hot the gain at 2.5 GHz lay
       2.4 dB under its peak and at 0.5 GHz 1.0 dB under (flatness
       2.38 dB). The extraction added per side 25 fF from x to vss and
       16 fF to the input, 33 fF from y to vss and 16 fF to the cascode
       node, and 127 fF from the output to the rails (72 fF to vdd, 29 fF
       of it M3's p-well). Long metal3 trunks carried x, y and the
       outputs, and the bottom plates of Cx and Cy sat on x and y, the
       resistive nodes that set the poles.
     - high
     - The core was redrawn so that the floorplan follows the signal: one
       short metal3 spine per side on x and on y, the followers in a
       common-centroid quad beside Cx, the sinks under them, and Cx and
       Cy with their bottom plates on the gates (design notes, Section 12).
       Cn went from 471 to 400 fF, Cx from 0.81 to 1.07 pF, M3 from 20 to
       24 fingers and the CS cascodes from 12 to 10. Flatness is met at the
       ten corners (worst 1.46 dB at ss_hot). The x and y poles rose 9 and
       10 % at ss_hot, not the 1.5 times asked: most of what remains is in
       the devices' own stripes and wells.
     - row gain_flatness on the extracted core at every corner; the node
       tables of the design notes, Sections 12.2 and 12.4
   * - E2
     - The bias followed the supply. From 1.62 to 1.98 V at fixed process
       and temperature the supply current rose 19 % at tt and 16 % at
       ss_hot, and the gain at 1.8 GHz 1.15 and 1.35 dB. The PMOS copies
       sat up to 0.35 V off the master's Vsd, and the 1.98 V crossings
       burned 44 to 52 mW.
     - high
     - Not fixed yet. The plan of cascoded copies failed its review
       (Section 5 below), and its first cut was not built. The bias bench
       now reads the core devices' own currents (B-R7).
     - bias bench at 1.62, 1.8 and 1.98 V at tt, ss_hot and ff_cold
       (design notes, Section 13); row power
   * - E3
     - The main path's IIP3 with PD off spans -12.6 to +1.3 dBm over the
       corners and crossings, following the gain at 1.8 GHz and the sink's
       inversion level near its third-order zero, so no PD of 6 dB or less
       of lift closes it.
     - high
     - Not fixed here. The narrower gain spread that the bias and
       bandwidth changes leave is the first step; the main path's
       linearity comes next.
     - rows iip3 and pd_lift_corners, printed and pending
   * - E4
     - The PD lift at tt was 5.63 dB on the schematic and 2.22 dB
       extracted. Wider or crossed PD drains, PD gates fed from x, larger
       gate-bias resistors and a larger board DC block were tried and did
       not lift it; about 0.2 ns more delay in the PD loop than in the main
       path's IM3 path would explain the 23 degrees between the two IM3
       lines.
     - high
     - Not fixed here. The floorplan now keeps the PD loop's wiring short;
       the PD's alignment with the main path comes next.
     - row pd_lift, printed and pending
   * - E5
     - CI took 97 minutes on 8 cores (368 core-minutes). The model bench
       took 14 minutes a corner at ten corners, and the model's planted
       fault, which reran it at ten corners, ended in a time-out that its
       pending row hid.
     - high
     - The two-tone, PD-lift, function and P1dB benches run in 8 ps steps
       and save only the nodes they read, the model bench takes its
       records in 2 and 4 ps steps and its wanted tone from the AC record,
       and every planted fault runs one bench at tt: the PD-replica slip on
       pd_lift, the model's slip on the model's own lift at tt, the
       swapped CS input on function_tt (design notes, Section 14). The
       cost fell from about 740 to 185 core-minutes, but the model bench
       still takes 10.6 core-minutes a corner, and ``.ci/run`` took 57
       minutes 47 seconds on six cores beside a second run, and 94 minutes
       13 seconds held to two cores; the 30 minutes are not met.
     - CI wall time on 8 and on 2 cores, in the README
   * - E6
     - The model's IIP3 agreement was by construction, because its
       third-order terms are fitted at the level and corner that set the
       transistors' figure.
     - medium
     - Not fixed here. An own row on a test the model was not fitted on
       comes with the post-distortion work.
     - row model_iip3 (arithmetic only)
   * - E7
     - A master current that scales as 1/R buys little gain: 2.2 times the
       reference moved the least gain by 1.2 to 1.6 dB.
     - medium
     - The main path's law was chosen from a sweep of four laws at
       fourteen corners (design notes, Section 13.2). No law meets every
       row; the constant law was kept.
     - design notes, Section 13.2
   * - E8
     - Power was 39.07 mW at tt, 0.93 mW under its limit.
     - medium
     - Not fixed yet; the redrawn core reads 39.10 mW at tt. The cut to
       38 mW waits for the bias change.
     - row power
   * - E9
     - The committed model terms were the first drawing's, up to 3.64 dB
       off the transistors' IIP3, and pins tied where declared gave no
       output.
     - high
     - Terms made again; mode read every sample.
     - rows model_terms_iip3, model_static_pins
   * - E10
     - Slow transistors with high passives at 1.98 V and -40 C miss IIP3
       (-7.15 dBm), a crossing that no run or document named.
     - medium
     - Kept as a corner; documents name it failing.
     - row iip3 at ss_high_1v98_cold

5. Review of the Supply-Independent Bias Change
===============================================

The plan for supply-independent stage currents was reviewed before it was
built, by working concrete cases at the worst corners on a scratch build of
the plan (schematic, and the extracted core with the plan's bias and a CG
cascode inserted by hand). The plan had PMOS copies under wide-swing
cascodes of L = 0.35 um, a cascoded NMOS copy feeding the master, a
cascoded CG pair in the core whose replica sits under a cascode finger, a
CD replica whose follower finger matches M3's current density, a cascoded
PTAT cell, single-finger replicas and a constant main-path law. The
findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B-R1
     - With the PTAT cell's mirror cascoded and its cascode bias made from
       the PTAT current, nothing pulls that bias down and the cell never
       starts: in the function bench vbpd ends 633 mV (tt) to 684 mV
       (ss_cold) from its operating point. The operating point finds the
       running state, so no operating-point bench sees it.
     - high
     - Not built yet; the start-up must pull the cascode bias as well.
     - own row pd_bias_start at every corner
   * - B-R2
     - Single-finger replicas halve the current that slews each bias
       node's gate network: the spur reads -30.9 dBc at ss_cold and
       -32.0 dBc at ss_hot, because the gain is still rising in the window.
     - high
     - Replicas stay two unit fingers (-43.2 dBc), and the saving of
       0.45 mA is given up.
     - own row spur at every corner
   * - B-R3
     - A cascode bias held at vdd while en is low is pulled down only by
       a 16.7 uA branch against 36 cascode gates, still 0.64 V high 5 ns
       after en at ss_cold.
     - medium
     - Not built yet; the cascode bias is to be held at vss while en is low.
     - own row spur; function bench
   * - B-R4
     - L = 0.35 um cascodes leave the copies 3.8 to 4.0 % above the master
       over the supply, with the main devices near triode at 0.2 V, and
       the CG and CS stages 5.6 to 9.5 %.
     - high
     - Not built yet; cascodes of L = 1 um with the main devices at about 0.3 V.
     - bias bench at 1.62, 1.8 and 1.98 V (design notes, Section 13.3)
   * - B-R5
     - A CD replica follower with its gate at the level copy and its drain
       on vbcd is in triode at 1.98 V for any width, so the sink rises
       10.5 % (tt) and 15.8 % (ff_cold) while the replica shows 3.8 %.
       Whole fingers cannot match M3's current density either.
     - high
     - Not built. The follower replica needs its drain on vdd, as M3's is,
       which needs a small loop to set vbcd.
     - bias bench, core sink current (design notes, Section 13.3)
   * - B-R6
     - M5's drains sit on x, which moves by the whole supply step, so the
       PD current rises 11 to 14 % from its own drain voltage; the PTAT
       cell adds 7 % from its NMOS pair's drain.
     - high
     - Not built yet. The M5 cascode is a change of the core, and the
       PTAT cell's NMOS cascode goes with the bias change.
     - bias bench, core PD current
   * - B-R7
     - The bias bench read CS, CD and PD from the replicas, which moved
       4.1, 3.8 and 11.1 % while the core devices moved 6.2, 10.5 and
       21.8 % (19.3 % for the sink and 16.3 % for the PD on the present bias).
     - medium
     - The bias bench reads M2, M4 and M5 through bench-side copies of the
       kit's devices held at the core devices' terminal voltages, and M1
       from its Ls.
     - bias bench
   * - B-R8
     - With supply-independent currents the least gain at ff_hot falls to
       9.93 dB (10.37 dB on the present bias), because the margin there came from
       the supply slope. The plan's tt targets were replica readings, so
       it also cut the sink's real current by 8 %.
     - high
     - Open. The redrawn core has 0.08 dB of margin at ff_hot, so a
       supply-independent bias needs its tt currents from the core devices
       and a law or bandwidth that holds ff_hot.
     - row gain at ff_hot
   * - B-R9
     - The current-law sweep scaled every stage by the CS supply ratio, so
       it kept the CG, sink and PD slopes and overstated the gain at
       1.98 V.
     - medium
     - Open. The sweep of Section 13.2 stands as the record of the choice;
       it is to be run again on the built bias.
     - design notes, Section 13.2
   * - B-R10
     - A CG cascode costs 0.15 to 0.27 dB of NF (5.03 dB at
       ff_low_1v62_hot with 80 fF on its new node) and 0.14 to 0.20 dB of
       flatness at ss_low_1v62_hot.
     - medium
     - Not built; the CG cascode waits for a retune of the cancellation
       ratio with the redrawn core.
     - rows noise_figure and gain_flatness
   * - B-R11
     - A cascoded copy against a diode reference leaves the master at 87.6
       to 92.4 uA in place of 100 uA, a 5.4 % corner spread.
     - low
     - Not built yet; the reference is to sit under the same cascode as its copy.
     - bias bench
   * - B-R12
     - A PMOS copy cannot feed a PMOS diode to vdd, so the cascode bias
       branch needs an NMOS sink.
     - low
     - Not built yet; the cascode bias branch is to be sunk by an NMOS copy.
     - lna_bias
   * - B-R13
     - The function bench runs about half again as long on the cascoded
       bias (ss_cold, 26.5 s against 39 to 43 s of CPU).
     - low
     - Open; the function bench now runs in 8 ps steps, which leaves room
       for it in the CI budget.
     - CI time in the README
