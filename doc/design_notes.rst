.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures, fixes and attempts at missed rows
.. ---------------------------------------------------------------------------

=====================================
Wideband LNA: Design Notes
=====================================

1. Runs
=======

Two kinds of run are quoted. A sign-off run is ``signoff run signoff/lna.toml``
or ``signoff sim signoff/lna.toml BENCH`` on the committed blocks, and its
figures are schematic. A tuning run is an ngspice run of a committed bench on
an edited copy of the blocks in a scratch folder, with the models and corner
files that the sign-off uses. The tuning runs of Sections 2.1 to 2.6 and 3
used an ideal bias stand-in (100 uA into diode-connected replicas, no enables)
in place of ``lna_bias``. Tuning decks and their outputs are not committed.

The sign-off runs ngspice with ``set ngbehavior=hsa``, which changes how W
and nf are read. The tuning runs quoted in Sections 2 to 4 did not record
their mode, and the project held no ``.spiceinit`` then, so they are taken as
made without it. Their figures can differ from the sign-off's by up to 3 dB
in IIP3 at one corner, and they stand only as the record of what was tried.
Every tuning run from Section 5 on was made with ``benches/.spiceinit`` in
its run folder or through ``signoff sim``, and every figure that the README
or a row quotes comes from a sign-off run. Every figure in Sections 2 to 4 is schematic.

2. Design Failures
==================

Each note gives what failed, its cause and the fix, in the order met.

2.1 Output Level at ss_cold
---------------------------

With M3's gate DC-coupled on x, the output sat at 0.34 V at ss_cold and 0.43 V
at tt (tuning run, ideal bias). The x node follows vdd less the R1 drop, and
M3's Vgs rises by 0.15 V from tt to ss_cold, so the output moved twice as far
as the supply. A low-Vt M3 with its body on its source gained only 37 mV.
M3's gate is now AC-coupled from x and held at 0.8 vdd by a divider in
``lna_cd``, which decouples the output level from the R1 drop. The output sits
at 0.52 V at ss_cold and 0.71 V at tt, and the mixer switches see 1.08 V of Vgs
or more at every corner. The x node itself now sits at 0.99 V at ss_cold,
below the plan's 1.1 V, which leaves M1 a Vds of 0.99 V and no longer bears
on the output.

2.2 CS Path Too Weak for Cancellation
-------------------------------------

With the planned R2 of 127 ohm and an M4 as large as M3, the CS path reached
0.3 of the CG path's weight at the output, because gm4/gm3' was 0.7 and the
sink's gate coupling lost 13 %. The gain was 10.2 dB at 1.8 GHz at tt, and
its least in band 8.4 dB at ff_hot (tuning runs). R1 went to 400 ohm, M4 to
200 um with a 1.8 pF coupling, and the neutralisation of Section 2.3 added
gain at the top of the band. The CS path is still lighter than the CG path,
so the CG channel's noise is not fully cancelled. NF is 3.55 dB at tt and
4.35 dB at ss_hot.

2.3 Miller Pole at y
--------------------

Ripple was 1.8 dB at tt and 2.6 dB at ss_hot. A differential current probe
put the y pole at 3.9 GHz: the sink's gate and drain swing in antiphase, so
Cgd4 loads y about four times over. Cross-coupled MIM capacitors from each
sink gate to the other output cancel that charge. At 320 fF they
over-neutralise, and the small positive feedback peaks the gain near 2.5 GHz
against the x and y poles. Ripple fell to 0.54 dB at tt and 1.37 dB at
ss_hot. Larger values peaked more: at 18 um a side the ripple rose again to
2.2 dB and the function bench's skirts to -38 dBc, so 12.5 um was kept.

2.4 Poles Below the Plan
------------------------

The plan puts the x, y and output poles at 8 GHz or above at tt. A
differential current probe on the final circuit (tuning run, PD off) gives
5.4 GHz at x, 4.7 GHz at y and 10.9 GHz at the output, and 4.3, 3.9 and
8.2 GHz at ss_hot. M3's gate load is the largest part of Cx (removing its
coupling moved the x pole from 4.7 to 6.9 GHz), and M4's gate the largest
part of Cy. Narrower M1, M3 and cascode devices moved x from 3.8 to 5.4 GHz.
The flatness row is met through the peaking of Section 2.3, but the pole
targets are not, and they stand in the pending list.

The PD loop probe reads -27.9 dB at tt. A hand estimate of a Rx g1a, with
the x node's 320 ohm, g1a of 0.13 mS at 5.1 uA and the gate trim of 0.8,
gives -31 dB, so the probe's largest value lies 3 dB above the estimate and
8 dB below the plan's -20 dB (L of 0.1).

2.5 Post-Distortion Sign, Strength and Phase
--------------------------------------------

The main path came out far more linear than planned: IIP3 with PD off was
-2.3 dBm at tt against the plan's -13 dBm. A PD pair of 13 uA therefore
over-cancelled about tenfold, and with the drains crossed it lowered IIP3 to
-6.5 dBm, a lift of -4.2 dB (tuning run). Same-side drains were worse at every
current. A sweep of the PD current with crossed drains gave at most +1.8 dB,
and the phasors of the IM3 lines showed the PD's IM3 lagging the main path's
by about 30 degrees, the case C1 of the second review. The PD gate coupling
was then made a high-pass near 1 GHz (600 ohm to vbpd with 0.25 pF), whose
phase lead cancels that lag.

2.6 Two-Tone Start Transient
----------------------------

The two-tone benches first started the tones as a step and took the window
after 5 ns. The step rings the board network (100 pF DC block with Ls, near
100 MHz, the tone spacing), and the skirts of that settling fall on the IM3
lines one bin from the tones. IIP3 read 1 to 2 dB low, the two IM3 lines
differed by 5.5 dB, and the IM3 slope fell to 2 at -46 dBm. A linear RC
stand-in did not show it, because it settled at once. The tones now rise on
an 8 ns raised cosine, the window starts at 20 ns, and the linear stand-in is
a copy of the board input network, so its floor includes that settling. The
IM3 lines now agree within 0.7 dB at -40 dBm.

2.7 Slow Settling of the Bias
-----------------------------

A first bias with drain-clamped replicas, 20 uA clamp currents and 2 pF on
each vb node took 70 to 110 ns to settle after en, and its PTAT-cubed PD
branch 210 ns with a 220 uA overshoot. In the function bench the PD bias
ended 176 mV from its operating point, and the largest spur read -12 dBc.
The vb nodes were slew-limited: 20 uA charging 2 pF and the core's gate
couplings. The bias now uses plain diode-connected replicas at 300 uA from
PMOS copies of L = 0.5 um, and the PD branch a replica ten times M5's width
(twenty times since Section 4.1).
The CG gate resistor went from 2 kohm to 0.8 kohm. The PD bias now ends within
0.3 mV of its operating point at every corner and the function bench's largest
spur is -43 dBc at the slow corners.

2.8 Model Limits Met in the Bias
--------------------------------

A pfet_01v8_lvt of L = 0.15 um has no model (0.35 um is the shortest). An
nfet_01v8 of 2 um fingers at L = 1 um stops ngspice with a fatal model error
(Dsub below zero) at every corner, so 4 um fingers were used. The regular
pfet_01v8 shows a threshold near 1 V, too high at 1.62 V, so every PMOS is
the low-Vt device.

2.9 Bench Parameters
--------------------

ngspice parameter expressions have no ``pi``, and the supply bench first
stopped with an undefined parameter. It defines ``pi`` itself. Resistor and
capacitor corners come from the kit's ``parameters_res_*`` and
``parameters_cap_*`` files, not from the legacy ``rescap`` files, which leave
the poly resistors and MIM capacitors at their nominal values.

3. Post-Distortion Bias Law
===========================

The plan asks for the PD bias law to be chosen from a schematic sweep of the
PD-off IM3 at -40, 27 and 85 C. The sweep below is from tuning runs of the
pdlift bench at tt and 1.8 V, with the ideal bias stand-in and the PD phase-lead
network in place.

.. list-table::
   :header-rows: 1

   * - Temperature
     - IIP3, PD off
     - IIP3, PD on, constant PD bias
     - Lift
   * - -40 C
     - -8.1 dBm
     - -4.3 dBm
     - 3.9 dB
   * - 27 C
     - -5.8 dBm
     - +0.4 dBm
     - 6.1 dB
   * - 85 C
     - -4.9 dBm
     - +1.3 dBm
     - 6.3 dB

Referred to its gain, the main path's cubic term rises 1.7 times from 27 to
-40 C and falls to 0.83 times at 85 C. A weak-inversion PD pair at constant
current changes its g3a by (T/300 K)^-3, which is 2.1 times at -40 C and 0.59
times at 85 C. A sweep
of the PD current at each of the five corners and at tt at -40 and 85 C put
the best current within 30 % of one value everywhere, while an I_PTAT^3 law
would have supplied half of it at the cold corners. The bias therefore holds
the PD current constant from the reference (5.1 uA per side at tt). The cold
corners are limited by phase rather than by strength, as Section 4 describes
for tt.

4. Attempts at Missed Rows
==========================

4.1 pd_lift
-----------

The row asks for 6 dB at tt. It was missed by the first three attempts and met
by the fourth.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lift at tt
     - Run
   * - 1
     - PD with crossed drains at 13 uA, plain 20 kohm gate coupling
     - -4.2 dB
     - tuning run, ideal bias
   * - 2
     - PD current swept from 1 to 5 uA equivalents
     - +1.8 dB best
     - tuning runs, ideal bias
   * - 3
     - High-pass phase-lead network at the PD gates, start ramp in the bench,
       PD current and a 41 fF gate trim tuned on the final bias
     - 5.89 dB
     - ``signoff sim signoff/lna.toml pdlift --corner tt``
   * - 4
     - 1.8 pF of common-mode capacitance on vbpd, PD replica at 50 uA
     - 6.31 dB
     - ``signoff run signoff/lna.toml``

After attempt 3 the PD's IM3 phasor sat 10 degrees ahead of the main path's
at 2f1-f2 and 16 degrees behind at 2f2-f1. No scale of a memoryless cubic can
cancel both, and 17 to 33 % of the IM3 remained. Ls of 5 nH (a diagnostic
outside the allowed 25 to 47 nH), smaller gate-bias resistors on M2, M3 and
M4, and a large CG gate decoupling each left the split at 13 to 20 degrees a
side. With the tones 20 MHz apart it shrank to 10 and 6 degrees, so part of it
is memory at the difference frequency. The part that could be reached was the
PD's own: without a capacitor, vbpd sat behind the replica's 1.4 kohm, and the
outputs' even-order common mode at the tone spacing reached the PD gates
through the coupling capacitors. With 1.8 pF on vbpd the split narrowed to 6
and 13 degrees. The replica current went from 25 to 50 uA so that vbpd still
settles within 0.3 mV in the function bench at every corner, and the PD
current was tuned again (M5 at 5.1 uA per side). The lift is 6.31 dB, with
IIP3 of +1.31 dBm with PD on against -5.00 dBm with PD off. It falls to
5.48 dB for a PD copy 10 % wider, so the margin is thin.
