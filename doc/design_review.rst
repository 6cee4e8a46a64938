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
