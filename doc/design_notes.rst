.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures, fixes and attempts at missed rows
.. ---------------------------------------------------------------------------

=====================================
Wideband LNA: Design Notes
=====================================

1. Runs
=======

Two kinds of run are quoted. A sign-off run is ``signoff run signoff/lna.toml``
or ``signoff sim signoff/lna.toml BENCH`` on the committed blocks. Until
Section 9 its figures are schematic; from the drawing of the core on, the
configuration simulates the extracted core, and a schematic figure is marked
so (``--schematic``). A tuning run is an ngspice run of a committed bench on
an edited copy of the blocks in a scratch folder, with the models and corner
files that the sign-off uses. The tuning runs of Sections 2.1 to 2.6 and 3
used an ideal bias stand-in (100 uA into diode-connected replicas, no enables)
in place of ``lna_bias``. Tuning decks and their outputs are not committed.

The sign-off runs ngspice with ``set ngbehavior=hsa``, which changes how W
and nf are read. The tuning runs quoted in Sections 2.1 to 2.9, 3 and 4.1
did not record their mode, and the project held no ``.spiceinit`` then, so they are taken as
made without it. Their figures can differ from the sign-off's by up to 3 dB
in IIP3 at one corner, and they stand only as the record of what was tried.
Every other tuning run was made with ``benches/.spiceinit`` in its run
folder or through ``signoff sim``, and every figure that the README
or a row quotes comes from a sign-off run. Every figure in Sections 2 to 7 is
schematic unless it says extracted.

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

2.10 Resistor Heads in Series Segments
--------------------------------------

The first drawing split R1 into two series halves and the bias dividers into
serpentines of seven segments. LVS merged the series pieces and matched, but
each res_high_po instance carries its own contact heads, about
345.8 ohm um / (w + 0.156 um). R1 read 465 ohm in place of 392 ohm, x sat
91 mV low and the gain read 0.8 dB high (extracted, tt). Every schematic
resistor is now one straight bar, and R1 is two parallel halves of
w = 2.865 um, within 0.4 % of the schematic value.

2.11 Gate Resistance of the CS Devices
--------------------------------------

Poly is 48.2 ohm per square, so M2's 8 um fingers contacted at one end gave
about 43 ohm of gate resistance, an F - 1 term near 0.86 that no simulation
shows, because the extraction is capacitance only. M1 and M2 are now
contacted at both ends of every finger, which brings M2 to 11 to 15 ohm
(hand estimate from the drawn squares).

2.12 Via Under a MIM
--------------------

Magic flags a via2 under capm (capm.8), which KLayout's deck passes. The
bottom plates are now reached through metal3 tabs beside the capm.

2.13 PD-Off Noise Read From the PD-On Run
-----------------------------------------

The noise bench read its PD-off figure from ``noise1``, the plot of the
PD-on run, so nf_off_db always equalled nf_on_db and the noise row held the
PD-on figure alone. A one-point ``.noise`` leaves one plot, so the PD-off run
is ``noise2``. Read from there, PD off is 0.02 to 0.03 dB under PD on at
every corner (tt, extracted: 3.781 dB off, 3.807 dB on, ``signoff sim
signoff/lna.toml noise --corner tt``), so the noise row's figure did not
change. The model bench's own deck sweeps two frequencies, which leaves two
plots a run, and reads ``noise3``.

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

4.2 neutral_loop_stability
--------------------------

The project's own row holds the loop gain of the neutralisation capacitors at
-6 dB or less, in both modes, so that no encirclement of -1 is possible. The
loop bench breaks the loop in the wires between ``lna_cd``'s far plates and
the outputs. In differential mode the loop is the intended positive feedback
(phase near -180 degrees). In common mode the cross-coupled capacitors act as
Miller capacitors across the sinks and close a negative-feedback loop whose
gain peaks near 6.6 GHz at a phase of about -12 degrees. That loop is far
from -1 in phase, and K, Delta and the function bench's spur show no
oscillation, but the row is missed. The attempts below were made on the
schematic without wire loads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Common mode, worst
     - Differential, worst
     - Flatness, worst
     - Run
   * - 1
     - As built, Cn 12.5 um a side (320 fF)
     - +6.27 dB (ff_cold)
     - -6.07 dB (ff_cold)
     - 1.20 dB (ss_hot)
     - ``signoff sim signoff/lna.toml loop ac``
   * - 2
     - Cn 9 um a side
     - -0.49 dB (ff_cold)
     - -9.9 dB (ff_cold)
     - 1.73 dB (ss_hot), missed
     - tuning run at tt, ff_cold and ss_hot
   * - 3
     - Cn 12.5 um with 84 ohm of res_high_po in series
     - -1.55 dB (ff_cold)
     - -8.8 dB (ff_cold)
     - 2.74 dB (ss_hot), missed
     - tuning run at ff_cold and ss_hot

The common-mode loop scales with Cn, and so does the peaking that the
flatness row needs. The bandwidth retune of Section 9.2 needed more Cn
(470 fF), which took the loop to -4.4 dB differential and +9.1 dB common mode
at ff_cold, so the row stays pending with that figure.

4.3 gain, noise_figure and function at the Low-Resistor Crossings
-----------------------------------------------------------------

The gain row misses at ff_low_1v62_hot (8.95 dB) and ss_low_1v62_hot
(9.75 dB), the function row at ff_low_1v62_hot (9.81 dB) and the NF row at
ss_low_1v62_hot (5.17 dB). Every current comes from the fixed reference, so
the gain of both paths follows the load resistors, and both crossings have
low resistors and heat. The attempts changed values in ``lna_cg`` and
``lna_cs`` and the replica finger counts in ``lna_bias``, on scratch copies
of the project (extracted, ``signoff sim signoff/lna.toml ac sparam noise
func`` at the ten corners, with ``make layout`` and ``signoff run
signoff/lna_core.toml`` passing for each). The attempts are given in the
following table, with the least gain at ff_low_1v62_hot, the NF at
ss_low_1v62_hot and the function bench's gain at ff_low_1v62_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Gain (dB)
     - NF (dB)
     - Function (dB)
     - Result
   * - 0
     - As built
     - 8.95
     - 5.17
     - 9.81
     - gain, NF and function miss
   * - 1
     - R1 and R2 1.15 times longer (372 and 141 ohm)
     - 9.59
     - 5.03
     - 10.57
     - flatness fails at ss_cold (1.85 dB) and ss_low_1v62_hot (1.57 dB)
   * - 2
     - M1 of 8 fingers with a one-finger CG replica, R1 411 ohm, R2 118 ohm
     - 9.63
     - 5.06
     - 10.43
     - every met flatness row holds; gain and NF still miss
   * - 3
     - Attempt 2 with the CS coupling at 3.6 pF
     - 9.84
     - 4.90
     - 10.61
     - the CS gate settles late after enable, spur -40.7 dBc at tt
   * - 4
     - Attempt 2 with 2.7 pF and 1.66 kohm on the CS gate, R1 423 ohm
     - 9.81
     - 4.95
     - 10.64
     - spur -40.2 dBc at ss_cold, 0.2 dB inside its row
   * - 5
     - Attempt 4 with a CS replica of four M2 fingers under two cascode
       fingers
     - 9.81
     - 4.95
     - 10.64
     - NF and function met at every corner; IIP3 at ff_cold falls from
       -4.82 to -6.34 dBm, the neutralisation loop from +12.2 to +19.2 dB

Attempt 5 meets the NF row (worst 4.95 dB) and the function row (worst
10.64 dB) at the ten corners, with power 39.47 mW at tt, S11 at most
-9.09 dB and the spur at most -45.1 dBc, but its larger R1 strengthens the
PD's feedback at the output, and IIP3 with PD on falls to -3.36 dBm at tt
and -6.34 dBm at ff_cold, a corner where the iip3 row was met (``signoff sim
signoff/lna.toml twotone`` on the scratch copy). It was not built: the
twotone bench was not run at the slow corners or the ff_high crossings, nor
the mismatch samples, and the PD was not retuned for it. Every change that
raised the least gain at ff_low_1v62_hot raised the flatness at ss_cold,
where the high resistors put the x and y poles lowest, and sweeps of R1, R2,
M1's fingers (4 to 12), the CS coupling and M2's current found no point with
the gain at 10 dB there and the flatness under 1.5 dB at ss_cold,
ss_low_1v62_hot and ff_cold. More M2 current gives 0.06 dB for 0.7 mW. The
spread is the bias law's: gain goes as R while the currents are fixed. A
master current set by a res_high_po of the R1 type, scaling as 1/R, would
hold gm R over the resistor corner. It changes the bias law, so it needs a
review before it is built. The rows gain, noise_figure and function stand
pending with the built circuit's figures and attempt 5's.

4.4 iip3 at the Fast High-Resistor Crossings
--------------------------------------------

IIP3 with PD on reads -7.34 dBm at ff_high_1v62_cold and -11.28 dBm at
ff_high_1v98_cold extracted, and -5.00 and -9.47 dBm on the schematic
(``signoff sim signoff/lna.toml pdlift --schematic``), where the main path
alone reads -9.36 and -12.53 dBm. The budget of Section 6.1 puts the IM3 in
the sink M4. The attempts raised M4's inversion level at the same current
(extracted, ``signoff sim signoff/lna.toml pdlift sparam ac noise`` at seven
corners on a scratch copy). They are given in the following table as IIP3
with PD on in dBm and the least gain at ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_high_1v62_cold
     - ff_high_1v98_cold
     - Gain, ff_hot (dB)
   * - 0
     - As built, M4 26 fingers
     - -2.20
     - -7.97
     - -6.45
     - -7.34
     - -11.28
     - 10.37
   * - 1
     - M4 14 fingers at 1.9 times the density, CD replica one finger
     - +0.29
     - -5.84
     - -4.02
     - -4.62
     - -7.71
     - 9.46
   * - 2
     - Attempt 1 with R2 1.31 times
     - -2.08
     - -7.65
     - -5.77
     - -6.65
     - -9.69
     - 10.17
   * - 3
     - Attempt 1 with R2 1.22 times and Cn 530 fF
     - -2.52
     - -8.13
     - -6.22
     - -7.10
     - -10.30
     - 10.18

Attempt 1's IIP3 came from a weaker y path, not from a more linear sink:
gm4 fell by a quarter, the gain with it, and the gain row failed at ff_hot.
A DC sweep of one M4 finger at the sink's operating points (a tuning
run on the kit's device alone, at the corners' models) shows that 26
fingers already sit near the bias where its third-order term crosses zero
(about 30 fingers), and at 14 fingers the distortion per unit of signal
current is 2 to 6 times larger. Attempt 2 restores the y weight through R2
and keeps 0.1 to 1.6 dB of the gain in IIP3, with the flatness at
ff_high_1v98_cold met (1.29 dB) and at ff_high_1v62_hot worse (1.59 dB); it
was not built, because the three IIP3 misses remain and neither twotone nor
the mismatch samples were run on it. What limits IIP3 at the high-resistor
crossings is the gain there (18 dB at 1.8 GHz at ff_high_1v98_cold), set by
R and by the neutralisation peaking, and the same 1/R reference of Section
4.3 would remove most of that spread. The PD over-cancels at -30 dBm per
tone at ff_high_1v62_cold (IM3 slope 3.4) and is too weak at the slow
corners, so no single PD current mends both. The iip3 row stands pending
with the built circuit's figures.

5. Crossings of the Ranges
==========================

5.1 First-Landing Circuit
-------------------------

The shortest benches (ac, noise, sparam, pdlift and func) ran once at each
crossing of the ranges on the committed circuit of commit ab3c6cb (schematic,
estimated wire loads removed), with
``signoff sim benches/crossings.toml ac noise sparam pdlift func --corner
NAME``. The crossings are ss devices with res and cap low and ff devices with
res and cap high, each at 1.62 and 1.98 V and at -40 and 85 C, and ff devices
at 1.62 V and 85 C with res and cap low. Their figures are given in the
following table (gain and ripple in dB, NF in dB, S11 in dB, IIP3 in dBm,
power in mW, spur in dBc).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least gain
     - Ripple
     - NF
     - S11
     - K
     - IIP3 on / off
     - Lift
     - Power
     - Spur
   * - ss_low_1v62_cold
     - 11.66
     - 0.54
     - 3.25
     - -11.6
     - 25.7
     - -1.69 / -4.92
     - 3.23
     - 24.1
     - -75
   * - ss_low_1v62_hot
     - 11.28
     - 0.89
     - 4.80
     - -11.1
     - 29.8
     - -2.06 / -3.29
     - 1.23
     - 27.8
     - -72
   * - ss_low_1v98_cold
     - 13.11
     - 0.59
     - 3.05
     - -11.6
     - 19.2
     - -1.52 / -5.05
     - 3.53
     - 39.3
     - -78
   * - ss_low_1v98_hot
     - 12.89
     - 0.47
     - 4.47
     - -11.5
     - 23.6
     - -0.87 / -3.53
     - 2.66
     - 42.6
     - -74
   * - ff_high_1v62_cold
     - 14.71
     - 0.74
     - 2.63
     - -11.9
     - 8.8
     - -8.44 / -9.17
     - 0.73
     - 25.0
     - -45
   * - ff_high_1v62_hot
     - 12.54
     - 0.77
     - 4.12
     - -9.8
     - 10.8
     - -4.50 / -0.64
     - -3.86
     - 28.5
     - -46
   * - ff_high_1v98_cold
     - 16.60
     - 1.81
     - 2.72
     - -11.8
     - 5.4
     - -13.44 / -13.01
     - -0.43
     - 44.0
     - -44
   * - ff_high_1v98_hot
     - 14.39
     - 0.75
     - 3.79
     - -10.7
     - 8.1
     - -2.54 / -4.12
     - 1.58
     - 46.5
     - -47
   * - ff_low_1v62_hot
     - 10.17
     - 0.70
     - 4.52
     - -10.9
     - 15.9
     - 1.24 / 2.24
     - -1.00
     - 29.8
     - -71

Two crossings miss the iip3 row: ff_high_1v98_cold at -13.44 dBm and
ff_high_1v62_cold at -8.44 dBm, and their 20 mismatch samples all miss too
(-14.5 to -12.9 and -9.5 to -7.7 dBm). ff_high_1v98_cold also misses the
flatness row at 1.81 dB. Every other row that holds at every corner holds at
all nine crossings. The rows set at tt alone judge no crossing, but the lift is
under 6 dB at all nine, and the power exceeds 40 mW at three of the four 1.98 V
crossings.

At the ff_high crossings the spur row's largest line (-44 to -47 dBc) sits one
bin from the tone. The output amplitude still rises from 70.95 to 72.04 mV
between 90 and 110 ns, and the supply current from 21.8 to 22.5 mA, so that
line is the circuit's last settling in the window, not a spur. The row
pd_bias_start read "not measured" at five crossings, because values of 0.02
to 0.09 mV looked to the sign-off like figures without their unit's prefix;
the func bench now lists that figure as printed.

5.2 Final Circuit, Extracted
----------------------------

The same benches ran at the nine crossings on the final circuit, with the
core drawn and extracted (``make crossings`` before the crossings below were
moved into ``signoff/lna.toml``). Their figures are given in the following
table, in the units of Section 5.1.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least gain
     - Ripple
     - NF
     - S11
     - K
     - IIP3 on / off
     - Lift
     - Power
     - Spur
   * - ss_low_1v62_cold
     - 10.46
     - 0.75
     - 3.49
     - -12.0
     - 25.2
     - -3.07 / -4.81
     - 1.74
     - 29.1
     - -68
   * - ss_low_1v62_hot
     - 9.75
     - 1.34
     - 5.17
     - -11.7
     - 29.1
     - -2.00 / -3.16
     - 1.16
     - 31.7
     - -67
   * - ss_low_1v98_cold
     - 11.48
     - 0.76
     - 3.32
     - -11.6
     - 21.0
     - -3.13 / -4.76
     - 1.64
     - 42.8
     - -70
   * - ss_low_1v98_hot
     - 11.05
     - 0.95
     - 4.89
     - -11.9
     - 24.8
     - -1.91 / -3.33
     - 1.42
     - 44.9
     - -69
   * - ff_high_1v62_cold
     - 13.95
     - 0.94
     - 2.81
     - -12.1
     - 8.4
     - -7.34 / -8.81
     - 1.47
     - 33.1
     - -44
   * - ff_high_1v62_hot
     - 11.11
     - 1.51
     - 4.29
     - -11.2
     - 11.1
     - -5.62 / -3.90
     - -1.72
     - 35.3
     - -47
   * - ff_high_1v98_cold
     - 15.15
     - 1.74
     - 2.89
     - -10.5
     - 6.0
     - -11.28 / -12.58
     - 1.30
     - 50.4
     - -44
   * - ff_high_1v98_hot
     - 12.81
     - 1.10
     - 4.03
     - -12.0
     - 9.1
     - -3.69 / -2.54
     - -1.14
     - 52.3
     - -48
   * - ff_low_1v62_hot
     - 8.95
     - 0.99
     - 4.76
     - -11.9
     - 16.4
     - -0.23 / +1.28
     - -1.51
     - 37.3
     - -71

Five crossings miss a locked row that holds at every corner: ss_low_1v62_hot
(gain 9.75 dB, NF 5.17 dB), ff_low_1v62_hot (gain 8.95 dB and the function
bench's 9.81 dB), ff_high_1v62_cold (IIP3 -7.34 dBm), ff_high_1v62_hot
(flatness 1.51 dB) and ff_high_1v98_cold (IIP3 -11.28 dBm, flatness
1.74 dB). These five are corners of ``signoff/lna.toml``, so every row is
judged there and the misses stand in the pending list. The other four miss
no locked row and stay in ``benches/crossings.toml``, run by ``make
crossings``; every crossing misses the project's own 3 dB lift row. The low
resistors of the first two lower the gain of both paths, and the bandwidth
retune of Section 9.2 gave up 1.7 dB of the CG path's gain, which is where
the gain row is now short. The power exceeds 40 mW at the four 1.98 V
crossings, where the row is not set.

5.3 Slow Transistors with High Passives
---------------------------------------

The crossings of Sections 5.1 and 5.2 took slow transistors with low
passives only. Slow transistors with high resistors and capacitors, the
slow corners' own passives, at 1.98 V and -40 C (ss_high_1v98_cold) miss
the iip3 row: -7.15 dBm extracted and -6.80 dBm on the schematic, with the
PD lifting it by only 0.72 dB (PD off -7.87 dBm). Every other locked row
holds there: least gain 13.60 dB, flatness 1.14 dB, NF 2.85 dB, S11
-11.99 dB and K 12.2. The figures come from ``signoff sim signoff/lna.toml``
with every bench but the model, and from ``twotone --schematic``, at that
corner. It is a corner of ``signoff/lna.toml``, and its miss stands under
the iip3 pending row. Slow transistors with high passives at 1.98 V and
85 C were not run.

6. Budgets
==========

6.1 Where the IM3 Comes From
----------------------------

Each device of a group was replaced by a linear copy of itself: one copy
driven at 0.02 of its terminal swing about the operating point and a second
held at the operating point, with the terminal taking the second's current
plus 50 times the difference. This keeps gm, gds and every capacitance, and
divides the third-order terms by 2500. A group's share is the complex IM3
with PD off, full less linearised, over full, at -40 dBm per tone, on the
circuit of commit ab3c6cb (tuning runs on copies of the sign-off's own pdlift
decks, which reproduce its IIP3). With every device linearised the IM3 falls
to 0.06 to 0.39 % of full. The shares are given in the following table, as
magnitude at phase in degrees, lower IM3 line first.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ff_high_1v98_cold
     - ff_high_1v62_cold
   * - IIP3 of the lines, PD off
     - -5.00, -4.68 dBm
     - -7.40, -6.79 dBm
     - -12.72, -13.01 dBm
     - -9.17, -8.26 dBm
   * - CG path (M1, R1)
     - 0.08 at +33, 0.09 at +66
     - 0.09 at +40, 0.12 at +64
     - 0.00, 0.00
     - 0.03 at +47, 0.04 at +71
   * - CS path (M2, cascode, R2)
     - 0.13 at +16, 0.15 at +30
     - 0.07 at +19, 0.08 at +23
     - 0.07 at -29, 0.07 at -5
     - 0.13 at +21, 0.18 at +44
   * - Output stage (M3, M4, mixer switches)
     - 0.97 at -1, 0.96 at 0
     - 0.95 at -1, 0.94 at -1
     - 0.99 at 0, 0.99 at 0
     - 0.98 at -1, 0.97 at -1
   * - M4 alone
     - 1.77 at -1, 1.79 at 0
     - 1.64 at 0, 1.76 at +1
     - 1.75 at +1, 1.75 at +1
     - 2.16 at +25, 2.62 at +31
   * - M3 alone
     - 0.50 at +144, 0.51 at +152
     - 0.26 at +127, 0.26 at +151
     - 0.47 at +164, 0.47 at +164
     - 0.45 at -174, 0.59 at -158
   * - Mixer switches alone
     - 0.67 at -79, 0.89 at -85
     - 0.66 at -107, 0.91 at -115
     - 0.35 at -87, 0.44 at -94
     - 1.09 at -88, 1.66 at -91

The output stage carries 0.94 to 0.99 of the IM3 everywhere, and inside it the
sink M4 carries 1.6 to 2.6 times the net IM3, partly cancelled by M3 and by
the mixer switches. The poly resistors contribute nothing, because the kit's
res_high_po has no voltage coefficient in ngspice. At the ff_high crossings M4
sits at 12 to 21 mV of overdrive (gm/Id 15 to 16 per volt), and the high
resistors raise the gain at 1.8 GHz from 14.8 dB (ff_cold) to 18.2 dB, so
the output swing, and M4's share of the IM3, grow, while nothing in a PD
current held constant from the reference follows. With PD on, the PD pair's
own IM3 term is 0.86 to 1.23 of the main path's at tt, within 11 degrees of
antiphase, but only 0.37 to 0.48 at ss_hot (the upper line 28 to 34 degrees
off) and 1.2 to 1.5 at the ff_high crossings, where it also grows faster than
cubic (1.8 to 2.5 at -30 dBm).

6.2 Where the Noise Comes From
------------------------------

The per-device output noise at 1.8 GHz was taken from ``.noise`` with one
point per summary, on the circuit of commit ab3c6cb, PD on (the worse mode at
every corner run). The devices' powers add to the total within 1e-6, and the
NF matches the noise bench's. The shares are given in the following table, as
a part of F - 1.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ss_low_1v62_hot
   * - CG device M1
     - 0.103
     - 0.237
     - 0.227
   * - R1
     - 0.229
     - 0.278
     - 0.363
   * - CS devices M2
     - 0.567
     - 0.708
     - 0.748
   * - CS cascodes
     - 0.009
     - 0.015
     - 0.016
   * - R2
     - 0.087
     - 0.108
     - 0.152
   * - M3
     - 0.079
     - 0.118
     - 0.172
   * - M4
     - 0.081
     - 0.132
     - 0.192
   * - Mixer switches
     - 0.002
     - 0.005
     - 0.005
   * - PD pair
     - 0.012
     - 0.011
     - 0.012
   * - Gate-bias resistors of M2, M3, M4 and M5
     - 0.059
     - 0.065
     - 0.096
   * - Board (Ls loss, input bond wires)
     - 0.030
     - 0.036
     - 0.036
   * - F - 1 and NF
     - 1.26, 3.54 dB
     - 1.71, 4.34 dB
     - 2.02, 4.80 dB

The bias block, the decoupling and the supply bond wires reach both sides
equally and give nothing at the differential output of the symmetric
schematic. Against the plan's budget, M3 and M4 take 0.16 of F - 1 at tt
where 0.04 was planned, and the CS devices 0.57 where 0.82 was planned, so
the total matches the plan's 1.26. The kit's nfet_01v8 model carries flicker
noise that still makes 8 % of the output noise at 1.8 GHz at tt (5.4 % from
M2), because most of its bins have ef = 0.84.

7. Post-Distortion Bias, Second Form
====================================

7.1 Law
-------

The PD current now comes from a weak-inversion PTAT cell in ``lna_bias``:
a 1:4 pair of 5 um fingers at L = 0.5 um, a 1:1 PMOS mirror and a
res_high_po of the R1 type,

  I_PTAT = n Ut ln 4 / R_PTAT

with R_PTAT of 19.2 um by 1 um. Five PTAT copies feed a replica of forty of
M5's 5 um fingers at L = 0.3 um, and M5's four fingers carry a tenth of it.
The PD's cubic term scales as I / (n Ut)^3 and reaches the output through R1,
so the cancelling current rises with temperature and falls with the load
resistors, which is what the law supplies. The current is 8.8 uA in the cell
and 5.3 uA in each M5 at tt, 6.4 and 3.6 uA at ss_cold and 8.4 and 4.8 uA at
ss_hot. It also rises 17 to 20 % from 1.62 to 1.98 V at fixed process and
temperature, half from the cell and half from the drain voltages of the PMOS
copy and of M5. M5 went from L = 0.15 to 0.3 um, which cut the excess of its
current over the finger ratio, caused by its higher drain voltage, from two
times to 16 %. The PTAT cell is the only self-biased cell. A long PMOS holds
a start device on while the cell is off, and the cell turns it off once it
runs (under 1 pA in operation). pd_en low stops the cell and its start-up.

Every replica is now a whole number of unit fingers of its core device. The
CS replica (two of M2's 8 um fingers) sits under one cascode finger whose gate
is on a copy of the cascode divider, and the CD replica (two of M4's 10 um
fingers) under one low-Vt follower finger on a copy of the level divider, so
that each replica's drain sits within 50 mV of its core device's at 1.62 V.
Above 1.8 V the follower copy enters triode and the M4 replica's drain falls
up to 0.19 V short, so M4's current spans 2.88 mA (ss_cold) to 4.61 mA
(ff_hot). The CG replica is a plain diode of two of M1's fingers. PMOS
mirrors of L = 1 um tracked the supply better but delayed the bias by 10 ns
after en, and the function bench's spur row then read -34.3 dBc at ss_cold,
so L = 0.5 um was kept.

7.2 Choice and Attempts
-----------------------

The law was chosen from PD-off and PD-on runs of the first landing at the five
corners and nine crossings, from which the complex IM3 of each line predicts
the best PD current of every case and the IIP3 of any law. A constant
current, T/R, T^1.5/R, T^2/R, T^1.5/R^2, T^2/R^2 and T^3 predicted a worst
IIP3 over the five corners of -7.0, -4.7, -5.1, -5.6, -5.7, -6.3 and
-6.2 dBm, so T/R was taken. The review of the change (design review, P3)
showed that these predictions do not hold for the changed circuit, whose own
best currents lie 0.7 to 2.3 times the delivered one. Scaling M4's current by
0.7 or 1.3 moved IIP3 with PD off by 0.5 dB at most at the cold corners,
while R1 or R2 alone at the high corner cost 1.2 to 1.5 dB, so the main
path's IM3 follows the gain rather than the sink's bias, and M4's bias law was
left alone. The attempts are given in the following table (tuning runs with
hsa, and ``signoff sim`` on a scratch configuration with the crossings for
attempt 3; schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - IIP3 with PD on (dBm): tt, ss_cold, ss_hot, ff_cold, ff_hot
     - Worst crossing
   * - 1
     - Unit-finger replicas, PMOS at L = 1 um, PTAT law, M5 as eight 5 um
       fingers at L = 0.3 um
     - -0.62, -6.53, -4.92, -2.81, +2.92
     - -10.30 dBm
   * - 2
     - M5 back to four fingers, PD gate resistor from 0.7 to 0.6 um,
       R_PTAT from 14.4 to 19.2 um
     - +1.71, -5.89, -4.65, -3.13, +2.52
     - -9.80 dBm; spur -34.3 dBc at ss_cold
   * - 3
     - PMOS master and copies back to L = 0.5 um, copy counts 12, 18 and 17
     - +1.50, -5.63, -4.63, -2.96, +2.69
     - -10.13 dBm

Attempt 3 was built. Against the first landing (+1.51, -4.79, -5.63, -5.31
and +2.49 dBm) it lifts ss_hot by 1.0 dB, ff_cold by 2.4 dB and the two cold
crossings with R and C high by 3.0 and 3.4 dB, and it costs ss_cold 0.8 dB.
The lift is 6.42 dB at tt, 3.82 dB at ss_cold, 2.82 dB at ss_hot, 4.65 dB at
ff_cold and 2.65 dB at ff_hot. What still limits it is the phase of the PD's
IM3 against the main path's, which follows the resistor and capacitor corner:
about -15 to -35 degrees on the upper line with R and C high and +10 to +25
degrees with them low, with the two lines about 18 degrees apart. The gate
high-pass gives less lead as its R C rises, while the x and y poles lag more.

8. Mismatch at the Worst Corner
===============================

``make mismatch`` runs twenty fixed-seed mismatch samples of the two-tone
test at the worst corner for IIP3 with PD on, ss_cold, with a seed of its own
(7), on the extracted core: ``signoff sim signoff/lna.toml twotone --corner
ss_cold --samples 20 --seed 7``. The nominal reads -7.97 dBm and the samples
-8.14 to -7.76 dBm (sigma 0.10 dB), so all twenty miss the specification's
-6 dBm, by the nominal's own margin rather than by mismatch. On the
schematic the nominal at ss_cold is -5.81 dBm. The locked row runs its
twenty samples at tt, where the sign-off run gives them in the README.

9. Drawn Core and Extracted Bandwidth
=====================================

9.1 Layout
----------

``layout/lna_core.py`` draws the core from layers with klayout.db and reads
every w, l and nf from the four block netlists. The p half lies at negative x
and the n half is its mirror image. A centre column holds, from the bottom,
M1, R1, the PD pair, M3, M4, the stacked Cn pair, R2, the cascodes and M2.
Each half has a column of MIMs (Ccs, Cx, the divider capacitor, Cy and Cg),
each net has a metal3 trunk between the centre column and its half's
column, rows reach the trunks on metal2 and the MIMs on metal4, and the two
bias dividers are straight bars along the top edge. Every transistor pair is
interdigitated ABAB with end dummies inside its own tap ring, and both ends
of every M1 and M2 gate are contacted. M3 sits in four p-wells (p n p n) of
one deep n-well with its body on its source. R1 and R2 are interleaved
between dummies tied to vss. Each MIM's bottom plate lies on its
lower-impedance node (x, y, the inputs, the outputs, vss), where its
capacitance to the substrate does least harm. The core measures
177.2 um by 155.9 um, and its drawn area is 27,624 um^2, 0.028 mm^2 (``signoff
run signoff/lna_core.toml``).

9.2 Flatness Lost in Extraction
-------------------------------

With the first drawing the extracted core lost the flatness row at four
corners: 2.17 dB at tt, 3.06 dB at ss_cold, 3.91 dB at ss_hot and 1.51 dB at
ff_hot, against 0.57 to 1.20 dB on the schematic (``signoff sim
signoff/lna.toml ac`` with the layout key). The drawn capacitance on the
nodes that set the poles was far above the 6 to 10 fF that the schematic had
estimated. The p side's x node carried 26 fF to vss and 20 fF to the input
(M1's drain and source stripes), y 28 fF to vss and 20 fF to the cascode's
source, the output 53 fF to vss and 60 fF to vdd (29 fF of it the p-well to
deep n-well junction of M3), and the M4 gate 23 fF to vss. With every wiring
capacitor deleted the extracted core matched the schematic within 0.2 dB,
and even then ss_hot read 1.48 dB, so the slow corners needed bandwidth from
the circuit as well as shorter wires. The metal coefficients make a thin
wire's fringe, about 40 aF per um of edge, its main term, so a wire's cost
follows its length on any layer.

The attempts are given in the following table (extracted; ``signoff sim
signoff/lna.toml ac sparam noise`` at the five corners on the scratch core of
each attempt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Flatness: tt, ss_cold, ss_hot, ff_cold, ff_hot (dB)
     - Least gain, worst (dB)
   * - 0
     - First drawing
     - 2.17, 3.06, 3.91, 0.62, 1.51
     - 10.50 (ff_hot)
   * - 1
     - Signal straps 0.7 um high and spread over the fingers; M3 16 and
       M4 26 fingers
     - 1.71, 2.43, 3.18, 0.49, 1.23
     - 10.60 (ff_hot)
   * - 2
     - R1 from 392 to 324 ohm; Cn from 320 to 430 fF
     - 1.18, 1.90, 2.69, 0.87, 0.76
     - 10.66 (ff_hot)
   * - 3
     - M3 20 fingers; Cy from 1.8 to 2.6 pF; Cn 470 fF; drain and source
       stripes 0.26 um wide
     - 0.93, 1.64, 2.37, 1.05, 0.56
     - 10.60 (ff_hot); spur -33 dBc at ss_cold and ss_hot
   * - 4
     - Sink gate bias resistor from 2.2 to 1.2 kohm
     - 0.89, 1.57, 2.28, 1.05, 0.54
     - 10.51 (ff_hot)

Attempt 4 was built. Attempt 3 broke the spur row because the larger Cy on
the 2.2 kohm sink-gate resistor slowed the sink's current after enable, and
the lower resistor of attempt 4 mended it. The flatness at the slow corners
trades against the least gain at ff_hot and the neutralisation loop: a larger
Cn flattens tt and ff_hot and holds the gain at ff_hot, but raises both loop
modes, while a smaller one drops ff_hot's least gain under 10.3 dB. A what-if
with ideal series inductors of 3 nH on R1 and 2 nH on R2 (a model, not the
kit's devices) still left ss_hot at 1.48 dB, so no peaking inductor was
planned. The costs of attempt 4 are 4.3 mW of power at tt (38.7 mW), 0.07 to
0.11 dB of NF, the PD's alignment, which was retuned afterwards (Section
10), and the neutralisation loop, differential -4.2 to -6.0 dB and common
mode +5.8 to +9.0 dB. The flatness row stays pending at ss_hot with the
figure of the sign-off run.

9.3 Settling After Enable
-------------------------

With the bandwidth retune and the second-form bias the function bench's
spur row read -39.8 dBc at ss_hot. The output's DC level was still rising by
1 mV per ns in the window, 85 ns after en. The follower's level node, a
4.6 kohm divider with 0.8 pF, is dragged down through both Cx when x falls
at enable, and its recovery through the divider and the Cx pair took some
80 ns. The divider is now four times wider (1.2 kohm, 0.2 mA), and the row
reads -42.1 dBc at ss_hot and -42.4 dBc at ss_cold. The remaining skirt
comes from the CS and sink gates' bias, whose tails of 10 to 20 ns follow
the replicas' slow approach to their last millivolts.

10. Post-Distortion on the Drawn Core
=====================================

10.1 Lag of the Extracted Core
------------------------------

On the drawn and extracted core both IM3 lines of the PD lag the main path's
by a further 30 to 35 degrees at tt against the schematic, and the lines sit
23 degrees apart. Before the bandwidth retune the lift at tt was 1.9 dB
extracted (angles -22 and -45 degrees at -40 dBm per tone) against 6.4 dB on
the schematic (+8 and -10 degrees), and IIP3 with PD on read -2.43 dBm at tt,
-7.42 at ss_cold, -5.40 at ss_hot, -5.20 at ff_cold and +3.64 at ff_hot
(``signoff sim signoff/lna.toml pdlift`` with the layout key). The lag and the
split between the lines, more than the drift over the corners, set the
residual on the drawn core.

10.2 A Gate Network of Flat Phase
---------------------------------

Most of the PD's angle drift over the corners came from its own gate
high-pass, whose lead falls as R C rises. A network whose phase stays flat
over the R and C corners was sought as a plan: the 41 fF gate shunt becomes a
MIM in series with a res_high_po, whose zero gives a lead that rises with
R C, and a larger bias resistor, whose high-pass lead falls with it, so that
the two slopes cancel at 1.85 GHz. The attempts are given in the following
table (extracted; edited copies of the sign-off's extracted pdlift decks,
and for attempt 2 the redrawn core, which agreed within 0.01 dB).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - IIP3 with PD on (dBm): tt, ss_cold, ss_hot
     - Result
   * - 1
     - 1.0 pF coupling, 0.8 pF shunt through 100 ohm, 450 ohm bias
     - -3.38, -7.34, -5.38
     - the coupling loads the outputs, so the main path lags 9 to 12
       degrees more
   * - 2
     - 0.25 pF coupling, 0.22 pF shunt through 400 ohm, 1.8 kohm bias,
       PD at 9.7 uA
     - -2.94, -7.61, -5.41
     - gate phase flat within 0.3 degrees over six cases; the angle's
       drift from tt shrank from -15.5..+12.5 to -12.5..+6 degrees, but the
       split widened to 30 degrees
   * - 3
     - Centred for the extracted lag, PD at 27 uA
     - -3.40, -7.88, -5.78
     - gate drive fell to 0.46; the upper line fell to -68 to -98
       degrees
   * - 4
     - Half centred, PD at 15.7 uA
     - -3.03, -7.69, -5.55
     - split 41 degrees at tt

No attempt raised IIP3 over the network it would replace, so it was not
built. Two causes were found. The split between the lines grows with the PD
current (23 degrees at 5.3 uA, 30 at 9.7 uA, 41 at 15.7 uA and 79 at 27 uA,
at tt), so gate drive given up for phase cannot be bought back with current.
And a lead that rises with R C has to work below its peak, where the gate
drive is low, and the PD's strength goes as its cube. An earlier trial with a
resistor across the coupling capacitor had failed for a plain reason: the
resistor gives each gate a DC path to its output, which sits above vbpd at
tt, so M5's current followed the outputs' DC level (5.3 to 16.8 uA with
2 kohm) instead of the PTAT law.

10.3 Values Retuned on the Drawn Core
-------------------------------------

After the bandwidth retune the PD hardly acted on the extracted core: the
lift read 1.39 dB at tt and 0.68 to 1.79 dB elsewhere, with the two lines at
-25 and -52 degrees at tt. Its values (lead resistor, gate trim, PD current,
M5's fingers) were retuned on edited copies of the extracted pdlift decks,
which matched the sign-off's own figures within 0.03 dB. The attempts are
given in the following table (extracted, IIP3 with PD on in dBm).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt (lift)
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - Values tuned on the schematic
     - -2.73 (1.39 dB)
     - -8.30
     - -6.68
     - -5.07
     - +2.66
   * - 1
     - Lead resistor 2.5 um wide, least gate trim, PD current four times
     - -1.32 (3.01 dB)
     - -7.43
     - -6.32
     - -5.82
     - +4.70
   * - 2
     - Larger coupling, lower lead resistor
     - -1.75
     - -7.40
     - -6.15
     - -6.08
     - not run
   * - 3
     - M5 of twelve fingers
     - -1.86 (2.25 dB)
     - -7.42
     - -6.05
     - -5.80
     - +3.44
   * - 4
     - Lead resistor 1.5 um wide, least trim, PD current 1.6 times
     - -1.91 (2.37 dB)
     - -7.73
     - -6.32
     - -4.35
     - +3.26

None reached the specification's -6 dBm at ss_cold or its 6 dB lift at tt.
Every change that adds lead also widens the split between the lines, from 27
to 35 to 50 degrees, because the PD path carries the core's delay twice, so
the residual stays at -5 to -7 dB after the best current, a lift of 2.5 to
3.5 dB. Above about 10 uA M5 leaves weak inversion and its cubic term stops
growing. And every PD stronger than before raises the gain with PD on through
its linear loop: attempt 4 doubled the gain step between modes to 0.30 dB and
took the flatness from 2.32 to 2.47 dB at ss_hot and from 1.41 to 1.54 dB at
ss_cold, where the row was met, so none of these was built. A sweep of the
lead resistor's width (1 to 2 um), the gate trim (2 to 4.5 um) and the PD
current (four to seven PTAT copies) on the schematic at tt then gave the
most lift with the least trim, a lead resistor 1.3 um wide and the PD
current unchanged: 5.63 dB on the schematic against 4.65 dB, and on the
extracted core -2.20, -7.97, -6.45, -4.82 and +3.45 dBm at the five corners
with the flatness at ss_cold at 1.47 dB, still under its limit (``signoff
sim signoff/lna.toml ac pdlift``). These values were built. The rows iip3,
pd_lift and pd_lift_corners stand pending with the figures of the sign-off
run.

11. Behavioural Model
=====================

11.1 Fit of the Odd Terms
-------------------------

The model bench (``python3 -m measure.model_bench``, the bench ``model`` of
``signoff/lna.toml``) records the transistors' two-tone test at 1.80 and
1.90 GHz, PD on at -40, -30, -20 and -10 dBm per tone and PD off at -30, -20
and -10 dBm, and fits the model's odd terms to the complex IM3 lines. The
model's IIP3 is then taken from its own two-tone run in Icarus by the
two-tone bench's arithmetic (the lower of -40 and -30 dBm with PD on), and
held against the transistors' within the specification's 2 dB. The
attempts are given in the following table. Attempts 1 and 2 refit the
records of one run of the bench at the ten corners (``signoff sim
signoff/lna.toml model`` with the first model, extracted core), attempts 3
to 5 the records of ``make model-terms`` (extracted core), each with
``python3 -m measure.model_bench --records``; both runs made the same
transistor figures at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model and fit
     - Worst iip3_error_db
     - Corners over 2 dB
   * - 1
     - a3 and a5, in phase and in quadrature; every level at once
     - 9.27 (ff_hot)
     - 6
   * - 2
     - envelope term m3 added; every level at once
     - 3.53 (ff_high_1v98_cold)
     - 4
   * - 3
     - envelope term; a3 and m3 from -40 and -30 dBm with a5 = 0, then a5
       from -20 and -10 dBm with them held
     - 2.60 (ff_low_1v62_hot)
     - 1
   * - 4
     - as 3, a3 and m3 from -40 dBm alone
     - 1.64 (ff_high_1v62_cold)
     - 0
   * - 5
     - as 3, a3 and m3 from the one small-signal level at which the
       transistors' IIP3 is lowest
     - 0.04 (ff_high_1v98_cold)
     - 0

Attempt 1 missed for two reasons. With PD on the two IM3 lines differ by 3.5
to 6 dB (tt: 15.6 dB at -40 dBm on the lower line, 19.1 dB on the upper),
and a quadrature branch can split them by 20 log10(2.00 / 1.70) = 1.4 dB at
most, so the fit fell between them, under the larger line that sets the
figure. And the PD-on IM3 is the residual of a cancellation, which does not
follow a3 + a5 A^2 over 30 dB: at ff_low_1v62_hot the upper line's referred
coefficient falls by 6.6 dB from -40 to -30 dBm. The envelope term of
attempt 2, the slow part of u^2 through a 100 MHz pole, gives the lines
opposite phases at the tone spacing and closes the split, but a fit over
every level still let the -20 and -10 dBm lines pull the third order away.
Fitting all six terms to the two lowest levels alone met 0.35 dB at every
corner, but a5 then rested on 10 dB of range and reached 1.2e4 V/V^5, which
makes the model useless for blockers above about -20 dBm, so it was not
built. Attempts 3 to 5 split the fit: the third order from the small-signal
levels, a5 from the rest. With the third order from both small-signal levels
the line that falls with level was met in between (attempt 3); from -40 dBm
alone the model was 1.64 dB better than the transistors at ff_high_1v62_cold,
where the -30 dBm record sets their figure (attempt 4). Attempt 5 fits the
third order exactly at that level, so the model's small-signal IM3 is never
below the transistors' worst, and a5 (at most 250 V/V^5 in magnitude) only
shapes the -20 and -10 dBm lines. It was built.

The price is the large-signal lines: the worst IM3 fit error over every
level is 1.0 to 10.5 dB with PD on and 1.4 to 8.2 dB with PD off, largest at
-20 and -10 dBm per tone at the fast corners. The blocker records above
about -20 dBm per tone are therefore estimates, and say so.

11.2 Planted Fault in the PD Replica
------------------------------------

The planted fault ``tests/faults/pd_replica_ratio.patch`` draws the PD
replica in ``lna_bias`` as one PD device (four fingers) in place of ten, so
each PD device carries ten times its current. Run on a patched copy
(``signoff sim signoff/lna.toml twotone --samples 0``, extracted core), IIP3
with PD on fell from -2.20 to -4.87 dBm at tt and from -4.82 to -6.28 dBm at
ff_cold, under the specification's -6 dBm, and was -10.70 dBm at ss_cold and
+0.70 dBm at ff_hot. A replica of twenty fingers or of eighty, a factor of 2
either way, gave -2.60 and -3.31 dBm at tt and -5.71 and -3.91 dBm at
ff_cold, which fails nothing that the clean copy passes, so the fault is the
one-device slip. Because the clean copy misses the iip3 row at four corners,
the sign-off cannot tell the fault from it, and both fault entries (on iip3,
and on the model's own IIP3 through the model bench) stand in
``signoff/pending`` until that row holds.

11.3 Desensitisation Against the Transistors
--------------------------------------------

``make desense-check`` holds the model's desensitisation of a -70 dBm
wanted tone at 1.80 GHz, PD on, at tt, against one transistor run of the
same test (``signoff sim benches/records.toml desense``, extracted core),
within 1 dB. With the terms of the two-tone fit alone (Section 11.1) the
check missed at -10 dBm, as the following table gives. The model's figures
are from its record at tt (noise on, 4 ps step); the transistors' from the
run of the check.

.. list-table::
   :header-rows: 1

   * - Blocker
     - Transistors, 1.0 GHz
     - Model, 1.0 GHz
     - Transistors, 2.4 GHz
     - Model, 2.4 GHz
   * - -20 dBm
     - 0.116 dB
     - 0.164 dB
     - 0.003 dB
     - 0.168 dB
   * - -16 dBm
     - 0.203 dB
     - 0.416 dB
     - -0.083 dB
     - 0.427 dB
   * - -10 dBm
     - 3.346 dB
     - 1.781 dB
     - 0.457 dB
     - 1.863 dB

The transistors lose seven times as much gain under a blocker at 1.0 GHz as
under one at 2.4 GHz, and the model, whose terms come from two tones near
1.85 GHz, loses the same under both. The cross-modulation of the circuit
depends on the blocker's frequency, through the PD's phase and the bias
networks, which the two-tone test cannot see. The drop at -20 dBm is about
0.1 dB, inside the model's other errors, so terms for it are fitted where
the blocker matters, at -10 dBm, and the levels of -20 and -16 dBm stay an
independent check. The attempts are given in the following table. Attempt 1
is from ``signoff sim signoff/lna.toml model --corner tt``; attempts 2 and 3
refit its records, and the records of ``make model-terms`` at the other
corners, with ``python3 -m measure.model_bench --records``; attempt 4 is
from ``make model-terms`` and ``make desense-check``. All are extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Term
     - Result
   * - 1
     - real b3 on u ENV(D(u)^2 - u^2), one 100 MHz pole, fitted to the drop
       in dB at both blockers
     - tt: PD-on drop 3.39 and 0.52 dB against 3.35 and 0.46 dB, but the
       model's IIP3 rose from -2.19 to -2.07 dBm, above the transistors'
       -2.20 dBm
   * - 2
     - as 1, the envelope filtered twice
     - tt: IIP3 -2.19 dBm again, PD-on drop within 0.013 dB; PD off 5.03
       and 2.99 dB against 3.43 and 0.98 dB; at ff_high_1v98_cold PD on
       -0.41 and 0.17 dB against 6.23 and 2.24 dB
   * - 3
     - a second real term c3 on u ENV(ENV((u + D(D(u)))^2)), both fitted
       to the drop in dB
     - tt exact in both modes; worst error 12.2 dB (ss_cold, PD off) and
       6.6 dB (ff_high_1v98_cold, PD on)
   * - 4
     - b3 and c3 complex, each with a quadrature branch, solved from the
       wanted tone's complex gain
     - exact at -10 dBm at every corner, worst iip3_error_db 0.035 dB;
       ``make desense-check`` within 0.60 dB at -20 and -16 dBm and
       0.10 dB at -10 dBm

Attempt 1 failed because D(u)^2 - u^2 holds a line at twice the tone's
frequency about as large as the tone's power, and one 100 MHz pole passes
2.8% of it at 3.6 GHz, where it mixes with the two tones into the IM3
lines. Filtering the envelope twice leaves 0.08% (attempt 2). A term
weighted by x = (f / f0)^2 - 1 moves the drops at the two blockers in
opposite directions, so it cannot lower both, and the PD-off drops at tt
and most drops at the fast and slow corners were too large on both sides.
The second term, weighted by x^2, moves both the same way (attempt 3), but
at the corners of large a5 the model's own wanted tone under a -10 dBm
blocker is turned by up to 97 degrees (ff_high_1v98_cold, PD on: 1.06 at
-97 degrees against the transistors' 0.49 at -48 degrees), which in-phase
terms cannot turn back. With a quadrature branch on each (attempt 4) the
four terms follow from the two complex gains in one linear solve, and the
model meets the transistors at -10 dBm at every corner. It was built.

Its first records failed with noise on. ``make desense-check`` gave model
drops of -0.50 and -0.94 dB at -10 dBm against the transistors' 3.35 and
0.46 dB, and the desense testbench at 4 ps with noise on gave the wanted
tone alone 25.36 dB of gain against 12.84 dB without noise. The model's
noise is white up to its Nyquist frequency, and D weighs it there by
(f / f0)^2, so q, with x^2, held more noise power than a -10 dBm blocker's.
The fix takes the envelopes from the input through the output low-pass,
whose bilinear form has its zero at the Nyquist frequency; the same test
then gave 12.98 dB with noise and 12.84 dB without, and a drop of 3.41 dB
against 3.38 dB (100 ns window, so the noise in the wanted tone's bin is
about 0.2 dB). The terms of the table above are those of the fixed model.

The transistors' drops of this section are not the circuit's. They are
taken from a rectangular 10 ns window, into whose wanted-tone bin the
blocker's still settling output leaks as much as the wanted tone itself,
and under a Hann window over the same span the drops at tt are 2.8 and
1.8 dB at 1.0 and 2.4 GHz, not seven times apart (Section 14.6). The
blocker terms therefore fit that leakage, and the check of ``make
desense-check`` shares it. Reading the wanted tone through a Hann window in
the transistors' and the model's records alike is the fix; it changes the
blocker terms and is open (``signoff/pending``, model_blocker_terms).

11.4 Run Time of the Model Bench
--------------------------------

The blocker terms add a fourth ngspice run to the model bench, six
transients of 30 ns, which took the bench at tt from 3.4 to 7.0 minutes
(``signoff sim signoff/lna.toml model --corner tt``). Running that deck
beside the two-tone sweep, one thread each, was tried to shorten the bench:
``make model-terms`` (ten corners, eight at once) then took 16 minutes 55
seconds of wall time and 114 CPU minutes, against 10 minutes 54 seconds and
70 CPU minutes with the decks in turn, because up to sixteen runs then
shared the eight cores and each ran slower. The decks run in turn.

11.5 Committed Terms and Static Pins
------------------------------------

Two faults of the model as a receiver testbench gets it escaped the model
bench, because the bench judged only the terms that it had just fitted, and
the model's testbenches set the pins from a process.

The committed terms in ``model/terms`` were made by ``make model-terms`` on
the first drawing and were not made again when the core was redrawn. Against
the redrawn core they missed the transistors' IIP3 by over 2 dB at eight of
the ten corners, worst 3.64 dB with PD on (ff_cold) and 2.73 dB with PD off
(ff_high_1v62_cold) (model bench at the ten corners, extracted core, in the
``make model-terms`` run below). The bench now also runs the corner's
committed terms on its two-tone test, PD on at -40 and -30 dBm per tone and
PD off at -30 dBm, and the own row model_terms_iip3 holds the worse error of
the two modes to the specification's 2 dB. The terms were then made again
(``make model-terms`` on commit 01a3e38: ten corners, eight at once, 24
minutes 19 seconds of wall time and 119 CPU minutes). Run on the same
transistor records, they agree within 0.04 dB with PD on and 0.07 dB with
PD off at every corner.

The model selected its PD mode in an ``always @*`` block, which runs only
when pd_en changes. A testbench that ties en and pd_en where it declares
them raises no such event, so a1 and every term kept their initial 0 and
the output stayed at 0, 313 dB under the terms' gain at tt and ff_cold
(``signoff sim signoff/lna.toml model --corner tt,ff_cold``, before the
fix). The model now selects its terms in the sample process. The bench runs
``model/lna_pins_tb.sv``, which ties the pins in their declarations, with
the committed terms, and the own row model_static_pins holds each mode's
gain at 1.8 GHz within 0.1 dB of the gain that its terms set. After the fix
the worst is 0.010 dB (ff_high_1v98_cold, the ``make model-terms`` run).

12. Bandwidth of the Drawn Core
===============================

12.1 Runs and Definitions
-------------------------

Every figure in this section is extracted unless it says schematic, and
every one is at ss_hot unless it names a corner. Three states of the core
are compared: the first drawing of Section 9, the redrawn
floorplan with the block values of that commit, and the redrawn core with
the values of Section 12.5, which is built. Gain and flatness come from
``signoff sim signoff/lna.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,
ss_low_1v62_hot,ff_high_1v62_cold,ff_high_1v62_hot,ff_high_1v98_cold,
ff_low_1v62_hot -j 2``, on the committed core for the first and last state
and on a scratch copy, redrawn by ``make layout``, for the floorplan state
and for each attempt.

A node's capacitance is given in four parts. The devices are the diagonal
capacitance of each device terminal on the node (junctions, overlaps and
the intrinsic charge, the other terminals held), taken from the kit's models
at the operating point of the ss_hot ac run, on the schematic's instances
and on the extracted ones (tuning runs, each device probed alone). The
plates are a MIM bottom plate's capacitance to the substrate, from its area
and perimeter at Magic's metal3 coefficients (12.37 aF/um^2 and
40.99 aF/um). The p-well is the followers' p-well to deep n-well junction,
from the drawn area at 120 aF/um^2. The wiring is the sum of the extracted
C lines on the node (``layout/node_capacitance.py`` on the netlist that the
ac run simulated), less the plates, the p-well and the coupling MIMs' own
plate-to-plate lines (x to gate3 across Cx, y to gate4 across Cy, an output
to the other side's sink gate across Cn and to the PD gate across Cp),
which only add about 5 % to those capacitors. The wiring therefore holds
the metal inside the devices, their stripes and straps, as well as the
routing.

A node's pole is measured with a differential current into the node pair,
PD on and the source EMF off: it is where the node's impedance falls 3 dB
below its mean from 0.5 to 1 GHz, and the effective capacitance is
1 / (2 pi R f) with R that mean (tuning runs on copies of the ac decks).

12.2 Node Capacitance of the First Drawing
------------------------------------------

The table below gives each signal node of the p half of the first drawing
in fF. The n half agrees within 1.5 fF.

.. list-table::
   :header-rows: 1

   * - Node
     - Devices, schematic
     - Devices, extracted
     - Plates
     - p-well
     - Wiring
     - Total, extracted
     - MIMs' own plate to plate
   * - x
     - 67.8
     - 76.7
     - 8.4 (Cx)
     -
     - 49.7
     - 134.8
     - 34.7
   * - y
     - 56.7
     - 63.6
     - 22.2 (Cy)
     -
     - 36.4
     - 122.2
     - 110.7
   * - gate3
     - 190.7
     - 190.7
     -
     -
     - 20.8
     - 211.5
     - 34.7
   * - gate4
     - 314.6
     - 314.5
     -
     -
     - 39.4
     - 353.9
     - 131.6
   * - out
     - 329.0
     - 353.1
     - 8.9 (Cp, Cn)
     - 35.8
     - 109.0
     - 506.8
     - 33.1

The extracted devices carry more than the schematic's at x, y and the
outputs because the drawn source and drain stripes were 0.45 um wide where
the schematic's areas assume 0.29 um. The largest wiring terms were x to
vss (16.7 fF besides the plate) and to the input (16.4 fF, the M1 stripes
facing each other across the gates), y to vss (10.5 fF besides the plate)
and to the cascode's source (15.5 fF), the sink gate to vss (27.1 fF) and
the outputs to vdd (36.6 fF besides the p-well, most of it the M3 stripes)
and to vss (54.8 fF, most of it the M4 stripes).

Deleting groups of extracted C lines in a copy of the ss_hot deck showed
which nodes set the flatness: the row read 2.38 dB, and 1.56 dB without
any line on x, 2.11 dB without gate3's, 2.07 dB without y's, 2.08 dB
without gate4's, 2.30 dB without the cascode sources' and 1.83 dB without
the outputs'. A femtofarad on x or gate3 costs about three times one on y
or gate4. Moving a coupling MIM's bottom plate from x to gate3 (8.4 fF) or
from y to gate4 (22.2 fF) in the same deck moved the row by 0.01 and
0.02 dB only, because gate3 and gate4 are driven through Cx and Cy alone,
so a capacitance there still loads x and y through the coupling capacitor.
Deleting the plates outright gave 0.15 and 0.13 dB.

The poles and their budget are given in the following table. The budget is
the effective capacitance that puts the pole at 1.5 times its present
frequency with the same resistance.

.. list-table::
   :header-rows: 1

   * - Node
     - R (ohm)
     - Pole, schematic
     - Pole, extracted
     - C effective, schematic
     - C effective, extracted
     - Budget for 1.5 times
   * - x
     - 322
     - 4.66 GHz
     - 3.09 GHz
     - 104 fF
     - 160 fF
     - 107 fF
   * - y
     - 132
     - 3.93 GHz
     - 2.98 GHz
     - 306 fF
     - 405 fF
     - 270 fF
   * - out
     - 33
     - 9.97 GHz
     - 6.47 GHz
     - 503 fF
     - 746 fF
     - 497 fF

The effective capacitance of x holds gate3's load through Cx, and y's holds
gate4's through Cy. The budget leaves 3 fF for all the parasitic
capacitance of x and gate3 together, and none for y with gate4 or for the
outputs: the schematic alone, without any wire, stands 36 fF over the
budget at y and 6 fF over it at the outputs. A pole of 1.5 times the first
drawing's is therefore out of reach of the drawing alone at y and at the
outputs, and at x it needs the schematic's own capacitance.

12.3 Floorplan That Follows the Signal
--------------------------------------

The redrawn core stacks the pairs across the axis in signal order, from
the bottom: M1, R1, the PD pair, the followers, the sinks, the two Cy, R2,
the cascodes and M2. Each signal node is wired over its own rows by
coordinates, with no trunk beside the device column:

* x is one metal3 spine a side, 3.6 um from the axis, that drops from the
  R1 heads onto the M1 drain strap and rises through the PD drain strap to
  a metal4 link under the followers into Cx's top plate. It is 28 um long.
* The followers are a quad of p-wells in one deep n-well, split by an
  n-well cross, the p device in the lower left and upper right wells and
  the n device in the other two, so that the pair is common-centroid (the
  first drawing's p n p n wells put the two centroids 12.9 um apart). Each
  well's gate bar faces the middle, where the two gate nets cross on metal2
  and metal3, and Cx stands beside the quad with its bottom plate joined to
  the lower well's gate bar by a metal3 tab.
* The outputs join the upper wells to the sink straps directly above, and
  the lower wells to the same straps through a metal4 corridor beside the
  quad. The PD coupling plates lie under the lower wells, joined to their
  rings.
* Cn stands beside the sinks, its top plate on the sink's own gate bar and
  its bottom plate on the other output's strap end. The two Cy lie on the
  axis above the sinks, 3 um apart because a capacitance between yp and yn
  counts twice. The p plate drops onto the p sink gate bar; the n gate bar
  lies below the row, and the n plate reaches it through the n Cn's top
  plate, which is that gate.
* y is one metal3 spine a side that drops from the R2 heads into Cy's top
  plate and rises to the cascodes' drain strap; the cascode sources rise to
  M2's drains on a spine of their own.
* Cx and Cy have their bottom plates on the gates (gate3, gate4). Cp and
  Cn keep theirs on the outputs, the low-impedance side of the PD gate and
  of the sink gate. The PD loop runs from the outputs through the coupling
  plates under the quad to the PD gate bars, and from the PD drain straps
  onto the x spines, all within the PD band.

The source and drain stripes are now 0.29 um wide, as the schematic's
areas assume, and 0.45 um only where two separate gate bars meet across a
stripe (poly.2). The supplies, the bias nets, the CG gate, the inputs and
the CS gates keep their metal3 trunks, now beyond the signal area, and Ccs,
Cg and the bias capacitors keep their outer column. The interleaved R1 and
R2, the interdigitated pairs with end dummies and the deep n-well rules of
the kit notes are kept. The core measures 168.2 um by 166.6 um, a drawn
area of 28,010 um^2 (``signoff run signoff/lna_core.toml``, SIGNOFF PASS),
1.4 % more than the first drawing's 27,624 um^2, because the two Cy on the
axis widen the signal area.

The steps are given in the following table (ac bench, the ten corners).

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Flatness, ss_hot
     - Flatness, ff_high_1v98_cold
     - Least gain
   * - 0
     - First drawing
     - 2.38 dB
     - 1.74 dB
     - 8.95 dB (ff_low_1v62_hot)
   * - 1
     - Stripes 0.29 um (ss_hot, tt and ff_high_1v98_cold only)
     - 2.00 dB
     - 1.90 dB
     - 12.09 dB at tt
   * - 2
     - Floorplan of this section, Cx and Cy bottom plates on the gates
     - 1.58 dB
     - 2.23 dB
     - 9.38 dB (ff_low_1v62_hot)
   * - 3
     - Cy 3 um apart, R1 and R2 bands 0.6 um apart
     - 1.56 dB
     - 2.25 dB
     - 9.39 dB (ff_low_1v62_hot)
   * - 4
     - Tap rings 0.35 um from the devices, p-wells 0.3 um past the rings
     - 1.56 dB
     - 2.24 dB
     - 9.38 dB (ff_low_1v62_hot)

Step 4 is the floorplan state of the tables below. The redraw moved the
x pole from 3.09 to 3.52 GHz, y from 2.98 to 3.21 GHz and the outputs from
6.47 to 7.22 GHz. It lost the flatness at the fast cold crossing, where the
neutralisation's surplus now peaks the gain by 2.2 dB at 2.5 GHz: the
values of Section 9.2 had been set for the first drawing's lower poles.

12.4 Node Capacitance After the Redraw
--------------------------------------

The table below gives the p half of the floorplan state (step 4, block
values of the first drawing) and of the built core (Section 12.5) in fF,
in the columns of Section 12.2. The n half agrees within 3 fF.

.. list-table::
   :header-rows: 1

   * - Node
     - State
     - Devices, schematic
     - Devices, extracted
     - Plates
     - p-well
     - Wiring
     - Total, extracted
   * - x
     - floorplan
     - 67.8
     - 66.5
     -
     -
     - 39.1
     - 105.6
   * - x
     - built
     - 67.8
     - 66.5
     -
     -
     - 39.7
     - 106.2
   * - y
     - floorplan
     - 56.7
     - 55.4
     -
     -
     - 36.6
     - 92.0
   * - y
     - built
     - 47.8
     - 46.8
     -
     -
     - 33.0
     - 79.8
   * - gate3
     - floorplan
     - 190.7
     - 190.7
     - 8.4 (Cx)
     -
     - 12.5
     - 211.6
   * - gate3
     - built
     - 227.8
     - 227.8
     - 10.5 (Cx)
     -
     - 15.2
     - 253.5
   * - gate4
     - floorplan
     - 314.6
     - 314.5
     - 22.2 (Cy)
     -
     - 22.5
     - 359.2
   * - gate4
     - built
     - 314.5
     - 314.4
     - 22.2 (Cy)
     -
     - 22.3
     - 358.9
   * - out
     - floorplan
     - 329.0
     - 314.4
     - 8.9 (Cp, Cn)
     - 26.9
     - 110.2
     - 460.4
   * - out
     - built
     - 360.9
     - 344.7
     - 8.3 (Cp, Cn)
     - 29.4
     - 117.2
     - 499.6

x lost 29 fF: 10.2 fF of junction with the narrower stripes, the 8.4 fF
plate and 10.6 fF of wiring, and its vss term fell from 25.1 to 10.3 fF. What x keeps is mostly M1's own: 17.6 fF
to the input across the gates, 2.1 fF to the gate bars and 4.3 fF to xn,
which counts twice for the differential signal. y lost 30 fF and its vss
term fell from 32.7 to 7.9 fF; it keeps 17.8 fF to the cascode sources
(14.9 fF with ten cascode fingers) and 5.3 fF to yn. The outputs' wiring
hardly moved, because it is almost all inside M3 and M4, whose stripes face
vdd and vss across every gate: the built core's outputs carry 75.4 fF to
vdd (29.4 fF of it the p-wells) and 58.5 fF to vss. The
narrower stripes cut the devices' junctions (x 76.7 to 66.5 fF) but bring
the stripes' metal closer (x to the input 16.4 to 17.6 fF).

With the redraw, the same deletions of C lines gave 1.31 dB without x's,
1.33 dB without gate3's, 1.42 dB without y's, 1.30 dB without gate4's and
1.19 dB without the outputs', from 1.58 dB. Scaling every remaining C line
of the signal nodes of step 2 by 0.8 and retuning Cn alone (13.6 um) gave
1.35 dB at ss_hot and 1.50 dB at ff_high_1v98_cold, so a further fifth off
the wiring would have been needed to meet the row with Cn alone.

The poles after the redraw are given in the following table.

.. list-table::
   :header-rows: 1

   * - Node
     - First drawing
     - Floorplan
     - Built, extracted
     - Built, schematic
   * - x
     - 3.09 GHz
     - 3.52 GHz
     - 3.37 GHz
     - 4.50 GHz
   * - y
     - 2.98 GHz
     - 3.21 GHz
     - 3.29 GHz
     - 4.05 GHz
   * - out
     - 6.47 GHz
     - 7.22 GHz
     - 8.36 GHz
     - 11.64 GHz

12.5 Values Retuned on the Drawn Core
-------------------------------------

The attempts are given in the following table. Each was drawn by
``make layout`` in a scratch copy and run with the ac bench at the ten
corners, on the drawing of step 3 for attempts 1 to 17 and of step 4 for
attempts 18 to 20, which differ by 0.01 dB or less. Flatness is given at the two corners that bound it, ss_hot and
ff_high_1v98_cold, and the least gain at its worst corner, ff_low_1v62_hot
in every attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the floorplan state
     - ss_hot
     - ff_high_1v98_cold
     - Least gain
   * - 1
     - Cn 14.4 um (422 fF from 471 fF)
     - 1.57 dB
     - 1.76 dB
     - 9.16 dB
   * - 2
     - Cn 13.6 um (376 fF)
     - 1.62 dB
     - 1.35 dB
     - 8.95 dB
   * - 3
     - M3 of 16 fingers
     - 1.78 dB
     - 2.59 dB
     - 9.62 dB
   * - 4
     - M3 of 24 fingers
     - 1.47 dB
     - 2.05 dB
     - 9.21 dB
   * - 5
     - Cascodes of 10 fingers
     - 1.50 dB
     - 2.30 dB
     - 9.32 dB
   * - 6
     - M3 24, Cn 14.4 um
     - 1.50 dB
     - 1.60 dB
     - 8.99 dB
   * - 7
     - M3 24, Cn 14.0 um (400 fF)
     - 1.52 dB
     - 1.41 dB
     - 8.88 dB
   * - 8
     - Attempt 7, R1 l 5.0 um
     - 1.66 dB
     - 1.44 dB
     - 9.15 dB
   * - 9
     - Attempt 7, R2 l 3.5 um
     - 1.60 dB
     - 1.46 dB
     - 9.03 dB
   * - 10
     - M3 24, cascodes 10, Cn 14.0 um
     - 1.47 dB
     - 1.44 dB
     - 8.81 dB
   * - 11
     - Attempt 10, Cn 14.2 um
     - 1.45 dB
     - 1.53 dB
     - 8.87 dB
   * - 12
     - Attempt 10, R2 l 3.35 um
     - 1.50 dB
     - 1.46 dB
     - 8.89 dB
   * - 13
     - Attempt 10, R1 l 4.8 um
     - 1.54 dB
     - 1.45 dB
     - 8.95 dB
   * - 14
     - Attempt 10, Cx 23 um (1.07 pF from 0.81 pF)
     - 1.44 dB
     - 1.40 dB
     - 8.85 dB
   * - 15
     - Attempt 14, R1 l 4.75 um
     - 1.50 dB
     - 1.41 dB
     - 8.95 dB
   * - 16
     - Attempt 14, Cn 14.2 um
     - 1.43 dB
     - 1.49 dB
     - 8.90 dB
   * - 17
     - Attempt 14, R2 l 3.35 um
     - 1.48 dB
     - 1.43 dB
     - 8.93 dB
   * - 18
     - M3 28, cascodes 10, Cx 23 um, R1 l 4.75 um, Cn 14.0 um
     - 1.50 dB
     - 1.30 dB
     - 8.79 dB
   * - 19
     - Attempt 18, Cn 14.4 um
     - 1.47 dB
     - 1.47 dB
     - 8.89 dB
   * - 20
     - Attempt 14 on the margins of step 4, R1 l 4.7 um
     - 1.49 dB
     - 1.38 dB
     - 8.90 dB

Attempt 14, run again on the drawing of step 4, was built: M3 of 24
fingers, cascodes of 10 fingers, Cn of 14 um (400 fF) and Cx of 23 um
(1.07 pF). R1, R2, Cy, M1, M2, M4, M5 and the PD gate network are
unchanged. The flatness then meets its row at every one of the ten
corners, worst 1.46 dB at ss_hot, with 0.05 dB of margin. The attempts sit
on one ridge: every change that raised ss_hot's 2.5 GHz gain without a
larger follower (a lower R1 or R2, a larger Cn) peaked the fast cold
corners, and every change that gave back gain at the low-resistor crossings
(a larger R1 or R2, a larger Cn) drooped ss_hot. With the built values the
output pole rises by 16 % (7.22 to 8.36 GHz), because the larger follower's
gm outweighs the 39 fF it adds to the outputs, while its gate adds 42 fF
to gate3 and the x pole falls from 3.52 to 3.37 GHz; the larger Cx keeps
the follower's gate drive near 0.9.
Ten cascode fingers take 9 fF off y, and each then carries two M2
fingers' current, as the replica's single finger does. The cost is gain:
the least gain falls by 0.12 dB at ff_low_1v62_hot against the first
drawing and by 0.29 dB at ff_hot.

12.6 Gain, Flatness and the Other Rows
--------------------------------------

The least gain and the flatness of the three states are given in the
following table (ac bench, dB).

.. list-table::
   :header-rows: 1

   * - Corner
     - First drawing: least, flatness
     - Floorplan: least, flatness
     - Built: least, flatness
   * - tt
     - 11.83, 1.03
     - 12.15, 0.92
     - 11.68, 0.70
   * - ss_cold
     - 12.84, 1.47
     - 13.31, 1.20
     - 12.79, 0.90
   * - ss_hot
     - 11.77, 2.38
     - 12.83, 1.56
     - 12.12, 1.46
   * - ff_cold
     - 12.46, 0.95
     - 12.46, 1.22
     - 11.89, 0.78
   * - ff_hot
     - 10.37, 0.64
     - 10.61, 0.64
     - 10.08, 0.50
   * - ss_low_1v62_hot
     - 9.75, 1.34
     - 10.37, 0.81
     - 9.77, 0.82
   * - ff_high_1v62_cold
     - 13.95, 0.94
     - 13.95, 1.22
     - 13.40, 0.80
   * - ff_high_1v62_hot
     - 11.11, 1.51
     - 11.79, 0.93
     - 11.09, 1.01
   * - ff_high_1v98_cold
     - 15.15, 1.74
     - 15.14, 2.24
     - 14.49, 1.38
   * - ff_low_1v62_hot
     - 8.95, 0.99
     - 9.38, 0.61
     - 8.83, 0.70

The gain row still misses at the two low-resistor crossings, as it did
before the redraw; at the five corners of the specification the least gain
is 10.08 dB, at ff_hot.

S-parameters and noise are given in the following table (``signoff sim
signoff/lna.toml sparam noise --corner ss_hot,tt,ss_low_1v62_hot -j 2`` on
each state).

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - S11, greatest
     - K, least
     - abs(Delta), greatest
     - NF at 1.8 GHz
   * - ss_hot
     - first drawing
     - -11.44 dB
     - 19.5
     - 0.63
     - 4.66 dB
   * - ss_hot
     - floorplan
     - -11.28 dB
     - 17.0
     - 0.61
     - 4.58 dB
   * - ss_hot
     - built
     - -11.33 dB
     - 16.9
     - 0.60
     - 4.60 dB
   * - tt
     - first drawing
     - -12.08 dB
     - 16.0
     - 0.58
     - 3.81 dB
   * - tt
     - floorplan
     - -11.93 dB
     - 14.2
     - 0.57
     - 3.75 dB
   * - tt
     - built
     - -11.98 dB
     - 13.9
     - 0.55
     - 3.73 dB
   * - ss_low_1v62_hot
     - first drawing
     - -11.68 dB
     - 29.1
     - 0.60
     - 5.17 dB
   * - ss_low_1v62_hot
     - floorplan
     - -11.56 dB
     - 25.4
     - 0.58
     - 5.09 dB
   * - ss_low_1v62_hot
     - built
     - -11.59 dB
     - 24.8
     - 0.57
     - 5.07 dB

The noise figure at ss_low_1v62_hot still misses the specification's 5 dB,
by 0.07 dB where it missed by 0.17 dB.

The built core was also run on the function, PD-lift and loop benches.
The function bench (``signoff sim signoff/lna.toml func --corner
tt,ss_hot,ss_cold,ff_low_1v62_hot,ss_low_1v62_hot``) reads 39.10 mW at tt
(39.07 mW before), a gain of 12.38 dB at tt (12.80 dB before) and 9.49 dB
at ff_low_1v62_hot (9.81 dB before), where the function row still misses
with the gain row, and spurs of -43.7 dBc at ss_hot and -44.6 dBc at
ss_cold (-42.2 and -42.5 dBc before, same command on the first drawing),
so the larger Cx did not slow the level's settling after enable. The PD lift at tt is 2.28 dB (2.22 dB before), with IIP3 with
PD on at -0.21 dBm (-2.20 dBm in Section 10.3) (``signoff sim
signoff/lna.toml pdlift --corner tt``); the other corners of the IIP3 rows
were not run.
The loop bench, which builds the LNA from the block schematics, gives the
neutralisation loop at +9.4 dB in common mode and -3.8 dB differential at
ff_high_1v98_cold (+12.2 and -4.4 dB before) and +6.8 dB in common mode at
ff_cold (``signoff sim signoff/lna.toml loop --corner
ff_high_1v98_cold,ff_cold``); the row stays missed.

13. Supply-Independent Bias
===========================

13.1 Supply Dependence of the Drawn Core's Bias
-----------------------------------------------

The stage currents of the drawn core's bias followed the supply. They are
given in the following table, from 1.62 to 1.98 V at fixed process and
temperature (``signoff sim signoff/lna.toml bias --corner tt,ss_hot,ff_cold
--at vdd=1.62,1.8,1.98``, extracted core; CS, CD and PD currents from their
replicas times the finger ratio, CG from its Ls).

.. list-table::
   :header-rows: 1

   * - Corner
     - CG (mA)
     - CS (mA)
     - CD (mA)
     - PD (uA)
     - Supply (mA)
   * - tt
     - 1.75 to 2.22 (+27 %)
     - 3.19 to 3.66 (+15 %)
     - 3.97 to 4.55 (+15 %)
     - 4.39 to 4.83 (+10 %)
     - 20.09 to 23.91
   * - ss_hot
     - 1.60 to 1.96 (+22 %)
     - 3.17 to 3.59 (+13 %)
     - 3.94 to 4.44 (+13 %)
     - 4.36 to 4.73 (+9 %)
     - 19.31 to 22.32
   * - ff_cold
     - 2.07 to 2.75 (+33 %)
     - 3.21 to 3.78 (+18 %)
     - 4.00 to 4.69 (+17 %)
     - 4.41 to 4.94 (+12 %)
     - 21.73 to 27.09

The CS and CD shares come from the PMOS copies, whose drains sat up to
0.35 V off the master's, and from the NMOS copy that feeds the master, whose
drain follows vdd - Vsg. The CG stage adds about 10 % of its own, because
M1's drain sits on x = vdd - I1 R1 while its replica is a diode at
Vds = Vgs (0.79 V against 1.0 to 1.36 V at tt).

13.2 Main-Path Current Law
--------------------------

The law of the main path's currents was chosen from a sweep of gain, NF and
power at the ten corners of ``signoff/lna.toml`` and the four other
crossings. Each candidate law was stood in for by the bench reference,
scaled at each corner by the law's factor (PTAT: T / 300.15 K; 1/R: R1 at
tt over R1 at the corner, read from a res_high_po of R1's size; PTAT/R:
both) and by the ratio of the CS current at 1.8 V to that at the corner's
supply, so that every run stands for supply-independent copies. The runs
were ``signoff sim benches/crossings.toml ac noise bias --corner C --at
ibias_ua=...`` on a scratch copy whose board reference reads
``{ibias_ua*1e-6}`` (extracted core of the first drawing, before Section 12).
Each cell of the following table gives the least gain and the flatness in
dB, the NF at 1.8 GHz in dB and the supply power in mW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Constant
     - PTAT
     - 1/R
     - PTAT/R
   * - tt
     - 11.83, 1.03, 3.81, 39.4
     - the same
     - the same
     - the same
   * - ss_cold
     - 13.22, 1.31, 3.02, 30.9
     - 12.03, 1.81, 3.19, 24.8
     - 12.77, 1.50, 3.08, 28.2
     - 11.49, 2.05, 3.27, 22.8
   * - ss_hot
     - 12.03, 2.24, 4.60, 33.0
     - 12.61, 1.88, 4.48, 38.4
     - 11.37, 2.59, 4.76, 29.0
     - 12.13, 2.19, 4.58, 33.7
   * - ff_cold
     - 12.34, 0.91, 3.30, 50.7
     - 11.92, 0.80, 3.24, 42.4
     - 12.61, 0.99, 3.35, 57.6
     - 12.22, 0.88, 3.28, 48.1
   * - ff_hot
     - 10.25, 0.68, 4.52, 53.1
     - 10.60, 0.58, 4.46, 60.0
     - 10.50, 0.61, 4.47, 57.9
     - 10.82, 0.56, 4.42, 65.6
   * - ss_low_1v62_hot
     - 9.96, 1.24, 5.11, 33.6
     - 10.40, 0.99, 4.96, 39.0
     - 10.31, 1.05, 5.00, 37.5
     - 10.53, 0.84, 4.92, 43.7
   * - ff_high_1v62_cold
     - 14.09, 0.99, 2.81, 36.7
     - 13.65, 0.85, 2.82, 30.1
     - 13.91, 0.93, 2.81, 33.8
     - 13.40, 0.88, 2.84, 27.7
   * - ff_high_1v62_hot
     - 11.26, 1.45, 4.25, 38.2
     - 11.63, 1.29, 4.16, 43.7
     - 10.88, 1.60, 4.36, 34.0
     - 11.31, 1.43, 4.24, 38.8
   * - ff_high_1v98_cold
     - 15.02, 1.66, 2.88, 49.3
     - 14.57, 1.43, 2.82, 41.2
     - 14.84, 1.56, 2.85, 45.7
     - 14.37, 1.34, 2.81, 38.2
   * - ff_low_1v62_hot
     - 9.09, 0.94, 4.71, 39.2
     - 9.43, 0.83, 4.61, 44.9
     - 9.34, 0.86, 4.64, 43.2
     - 9.60, 0.75, 4.55, 49.5
   * - ss_low_1v62_cold
     - 10.74, 0.65, 3.43, 31.4
     - 9.83, 0.98, 3.61, 25.3
     - 11.14, 0.67, 3.34, 36.8
     - 10.50, 0.74, 3.48, 29.5
   * - ss_low_1v98_cold
     - 11.32, 0.73, 3.35, 40.2
     - 10.45, 0.82, 3.48, 32.9
     - 11.69, 0.80, 3.29, 46.5
     - 11.16, 0.70, 3.38, 38.0
   * - ss_low_1v98_hot
     - 10.84, 1.03, 4.94, 42.9
     - 11.45, 0.81, 4.81, 49.4
     - 11.30, 0.86, 4.84, 47.6
     - 11.82, 0.78, 4.72, 54.8
   * - ff_high_1v98_hot
     - 12.66, 1.15, 4.06, 51.7
     - 13.07, 1.01, 4.00, 58.5
     - 12.27, 1.29, 4.12, 46.4
     - 12.71, 1.13, 4.05, 52.4

No law meets every row. PTAT and PTAT/R lift the hot crossings with low
resistors by 0.3 to 0.5 dB of gain and take the NF at ss_low_1v62_hot under
5 dB, but they cost 0.9 to 1.7 dB of gain and 0.5 to 0.7 dB of flatness at
the cold corners (9.83 dB at ss_low_1v62_cold under PTAT). 1/R costs
0.35 dB of flatness at ss_hot and lifts the least gain by 0.25 dB where it
is short. The constant law was kept: the gain and NF at the hot low-resistor
crossings and the flatness at ss_hot rest on the bandwidth of the drawn core
(Section 12), which a current law cannot give back.

13.3 First Cut of the Cascoded Bias
-----------------------------------

A first cut of the changed bias plan, with the review's fixes (design
review, Section 5), was made inside ``lna_bias`` and the bias bench alone,
on the core of the first drawing. It is not built. On the redrawn core of
Section 12 it takes the least gain at ff_hot to 9.85 dB (``signoff sim
signoff/lna.toml ac`` at the ten corners on a scratch copy with both
changes; 10.08 dB with the plain bias), because the redrawn core's margin
there came from the extra current that the plain copies deliver at 1.98 V.
Sections 13.4 to 13.11 give the first cut as it was made, on the first
drawing's core, with its figures. Of it only the bias bench's reading of
the core devices (Section 13.9) is built.

13.4 Design of the First Cut
----------------------------

The reference, the PMOS master, every PMOS copy and the PTAT cell are
cascoded, and the copy counts are reset for the new copy accuracy. The new
and changed devices are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Purpose and reason for the size
   * - XMrefc, XMcopyc
     - nfet_01v8, two 5 um fingers, L = 0.5 um
     - Identical cascodes over XMref and its 1:1 copy, gate on ibias, so
       that both mirror devices see 0.21 to 0.32 V and the master carries
       the reference's 100 uA (100.0 to 100.4 uA at every corner and
       supply). Two fingers keep the gate charge on ibias small: ibias and
       refg are up 2 ns after en.
   * - XRcasn
     - res_high_po, 1 by 12 um
     - Lifts the cascode gate (ibias) 0.43 V above the mirror gate refg at
       tt.
   * - XMmasterc, XMpcgc, XMpcsc, XMpcdc
     - pfet_01v8_lvt, 5 um fingers, L = 1 um, the finger count of the
       device beneath
     - Cascodes of the master and of every copy. The master's gate is the
       drain of its cascode, so the master and every copy share one main
       Vsd (0.27 to 0.36 V on the master) at every supply.
   * - XMcaspn
     - nfet_01v8, one 5 um finger, L = 0.5 um
     - One reference finger, 12.5 uA, sinks the cascode bias branch.
   * - XMcaspd
     - pfet_01v8_lvt, 1.25 um by 1.6 um
     - Diode that sets vcasp. Its W/L is a sixth of a cascode finger's,
       where the review suggested an eighth: an eighth gave 0.38 to 0.40 V
       of main Vsd at tt, a sixth 0.32 to 0.33 V.
   * - XCcasp
     - cap_mim_m3_1, 10 by 10 um, to vdd
     - Stops vcasp overshooting by 90 mV when the mid nodes rise at enable;
       with it vcasp is within 25 mV 10 ns after en and within 7 mV at
       15 ns, and overshoots by 5 mV at most (tuning run, schematic,
       ss_cold).
   * - XMcaspoff
     - nfet_01v8, 2 um
     - vcasp's off rail is vss, so that the diode pulls it up at enable.
   * - XRct, XRcb, XRlt, XRlb
     - res_high_po, 1 um wide, 96.6, 277.6, 69.8 and 292.4 um
     - The two gate level copies at four times the core's resistance, the
       top bars lengthened for the contact heads: 13 uA each in place of
       53 uA, within 0.6 mV (cascode copy) and 2.2 mV (level copy) of the
       core's dividers.
   * - XCcs, XCcd
     - removed
     - See Section 13.7.
   * - XMpac, XMpbc, XMppdc
     - pfet_01v8_lvt, 4 um fingers, L = 1 um (one, one and five)
     - Cascodes of the PTAT cell's 1:1 mirror and of the PD copy XMppd,
       gate on vcaspt.
   * - XRpcas
     - res_high_po, 1 by 120 um
     - Drops 0.36 V of the cell current from ptat_p to vcaspt, which leaves
       0.26 to 0.36 V on the PMOS main devices.
   * - XMnac, XMnbc
     - nfet_01v8, two 5 um fingers, L = 0.5 um
     - Cascodes of the 1:4 pair, gate on vcasnt.
   * - XRncas
     - res_high_po, 1 by 80 um
     - Drops 0.24 V of the cell current from vcasnt to ptat_n, which leaves
       0.18 to 0.25 V on XMna and 0.12 to 0.17 V on XMnb.
   * - XMstart
     - as before, drain moved to vcaspt
     - Pulls vcaspt down at start-up, and ptat_p with it through XRpcas.
   * - XRptat
     - 19.2 to 17.2 um
     - Restores the PD current at tt after the PD copy lost its drain-voltage
       excess: 5.49 uA in M5 against 5.46 uA before.
   * - XMpcg, XMpcs, XMpcd
     - 12, 19 and 20 fingers (before 12, 18 and 17)
     - Stage currents; Section 13.6.

The cascode gate of the PTAT cell needs no branch of its own. Its two drops
come from the cell current through resistors of the Rptat type, so they are
PTAT and follow the resistor corner together with the cell current. With
the cell off, no current flows, vcaspt sits at ptat_p and vcasnt at
ptat_n, so pulling vcaspt down turns on the PMOS mirror and its cascodes
together, and pulling ptat_n up later turns on the NMOS cascodes with their
mirror. The review's case (B-R1), a cascode bias made from the cell's own
current that nothing pulls, cannot arise. The function bench confirms the
start at every corner: the PD bias ends 0.013 mV from its operating point at
tt, 0.367 mV at ss_cold and 0.003 mV at ff_cold, and at most 0.588 mV at any
of the ten corners (``signoff sim signoff/lna.toml func``, limit 5 mV).

The replicas stay two unit fingers of their core devices (B-R2), and the
master stays at L = 0.5 um. vcasp rides 0.32 (ss_cold, 1.62 V) to 0.83 V
(ff_hot, 1.98 V), and every copy's cascode keeps at least 0.39 V at
1.62 V.

13.5 Stage Currents Over the Supply
-----------------------------------

The bias bench now reads the core devices, not the replicas (Section 13.9).
The stage currents at 1.62, 1.8 and 1.98 V, before and after, are given in
the following table (``signoff sim signoff/lna.toml bias --corner
tt,ss_hot,ff_cold --at vdd=1.62,1.8,1.98 -j 2``, extracted; the before run
is the previous ``lna_bias`` read by the new bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage
     - Before, 1.62 / 1.8 / 1.98 V
     - Slope
     - After, 1.62 / 1.8 / 1.98 V
     - Slope
   * - tt
     - CG (mA)
     - 1.754 / 1.982 / 2.219
     - +26.6 %
     - 1.681 / 1.812 / 1.946
     - +15.8 %
   * - tt
     - CS (mA)
     - 3.301 / 3.554 / 3.812
     - +15.5 %
     - 3.292 / 3.319 / 3.348
     - +1.7 %
   * - tt
     - CD (mA)
     - 4.248 / 4.606 / 5.069
     - +19.3 %
     - 4.661 / 4.730 / 4.908
     - +5.3 %
   * - tt
     - PD (uA)
     - 5.052 / 5.464 / 5.877
     - +16.3 %
     - 5.242 / 5.493 / 5.736
     - +9.4 %
   * - ss_hot
     - CG (mA)
     - 1.604 / 1.780 / 1.961
     - +22.3 %
     - 1.546 / 1.640 / 1.735
     - +12.2 %
   * - ss_hot
     - CS (mA)
     - 3.239 / 3.440 / 3.651
     - +12.7 %
     - 3.261 / 3.269 / 3.284
     - +0.7 %
   * - ss_hot
     - CD (mA)
     - 4.098 / 4.388 / 4.741
     - +15.7 %
     - 4.553 / 4.600 / 4.709
     - +3.4 %
   * - ss_hot
     - PD (uA)
     - 4.774 / 5.121 / 5.468
     - +14.5 %
     - 4.945 / 5.164 / 5.369
     - +8.6 %
   * - ff_cold
     - CG (mA)
     - 2.069 / 2.399 / 2.751
     - +33.0 %
     - 1.981 / 2.180 / 2.388
     - +20.5 %
   * - ff_cold
     - CS (mA)
     - 3.428 / 3.769 / 4.117
     - +20.1 %
     - 3.385 / 3.446 / 3.504
     - +3.5 %
   * - ff_cold
     - CD (mA)
     - 4.585 / 5.068 / 5.763
     - +25.7 %
     - 4.970 / 5.081 / 5.410
     - +8.8 %
   * - ff_cold
     - PD (uA)
     - 5.363 / 5.858 / 6.348
     - +18.4 %
     - 5.597 / 5.894 / 6.184
     - +10.5 %

What remains comes from the core's drain voltages, not from the bias. The
replicas themselves, which are what the bias delivers, now move 0.6 to
1.1 % over the same step (schematic operating points of ``lna_bias``;
before, the CS and CD replicas moved 13 to 18 % and the PD replica 9 to
12 %). The split is given in the following table, as the core's slope
less the replica's, in percentage points.

.. list-table::
   :header-rows: 1

   * - Stage
     - Replica slope, tt / ss_hot / ff_cold
     - From the core's drain voltages, tt / ss_hot / ff_cold
     - Cause, and the change that would remove it
   * - CG
     - +0.6 / +0.7 / +0.6 %
     - 15.2 / 11.5 / 19.9
     - M1's drain is x (0.99 to 1.31 V) against the diode replica's
       0.72 to 0.85 V; the CG cascode (plan B3)
   * - CS
     - +0.8 / +1.0 / +0.7 %
     - 0.9 / -0.3 / 2.8
     - M2c's drain is y, which moves with the supply, while the replica
       cascode's drain vbcs stays put; not in any planned change
   * - CD
     - +0.7 / +0.8 / +0.6 %
     - 4.6 / 2.6 / 8.2
     - Above 1.8 V the follower replica enters triode and the M4
       replica's drain falls short of the output; the CD replica loop
       (B-R5)
   * - PD
     - +1.0 / +1.0 / +1.1 %
     - 8.4 / 7.6 / 9.4
     - M5's drains are on x; the M5 cascode (B-R6)

So the plan's 3 % is met by the bias for every stage, and by the core only
for CS at tt and ss_hot. The CG cascode, the CD replica loop and the M5
cascode are core changes and are not part of this cut.

13.6 Supply Power and Copy Counts
---------------------------------

With cascoded copies each copy carries its finger count exactly, where
before it carried about 16 % more at tt. Copy counts of 14, 20 and 20
fingers reproduce the previous core currents at tt (2.00, 3.49 and
4.73 mA, against 1.98, 3.55 and 4.61 mA), but draw 21.95 mA, about 39.2 mW,
over the 38 mW the plan allows. The bias branches were cut first: the two
gate level copies went to a quarter of their current (80 uA less), and the
new branches add 13 uA (the vcasp sink); the Sooch drops of the PTAT cell
and of the reference take no current of their own. The rest had to come
from the stage currents. The cuts are given in the following table
(tuning runs on the extracted ac, noise, sparam and twotone decks at tt;
operating-point supply current, schematic, with the function bench's power
estimated as 0.992 times 1.8 V times it, the ratio of the two before the
change).

.. list-table::
   :header-rows: 1

   * - Copies CG / CS / CD
     - Core currents at tt (mA)
     - Supply (mA / mW)
     - Least gain at tt (dB)
     - NF at tt (dB)
     - IIP3 at tt (dBm)
     - Least gain at ff_hot (dB)
   * - 14 / 20 / 20
     - 2.00 / 3.49 / 4.73
     - 21.95 / 39.2
     - 11.881
     - 3.808
     - -2.19
     - 10.19
   * - 10 / 20 / 20
     - 1.62 / 3.49 / 4.73
     - 21.13 / 37.7
     - 11.808
     - 3.878
     - -2.86
     - 10.17
   * - 11 / 20 / 20
     - 1.72 / 3.49 / 4.73
     - 21.34 / 38.1
     - 11.832
     - 3.857
     - not run
     - 10.18
   * - 12 / 19 / 20
     - 1.81 / 3.32 / 4.73
     - 21.18 / 37.8
     - 11.776
     - 3.861
     - -2.39
     - 10.12
   * - 13 / 20 / 19
     - 1.90 / 3.49 / 4.50
     - 21.26 / 38.0
     - 11.733
     - 3.825
     - -2.29
     - 10.13

Per milliampere of supply current at tt the least gain costs 0.067 dB for
the CG stage, 0.20 dB for the CS stage and 0.27 dB for the CD stage (one
finger of each from 14 / 20 / 20), so the CG current is the cheapest to
give up: a lower gm1 moves the input resistance towards 50 ohm, which
raises the input's share of the EMF that the CS path amplifies, so the
gain from the EMF falls little. The cut to ten CG fingers costs least
gain (0.07 dB), but IIP3 at tt fell 0.67 dB below the previous -2.20 dBm,
beyond the 0.5 dB allowed. Twelve CG and nineteen CS fingers were taken for the first cut:
0.105 dB of least gain at tt against the copies that reproduce the old
currents, 0.058 dB against the previous circuit (11.834 to 11.776 dB), and
the function bench's gain at tt 12.797 to 12.688 dB. The PD rows of the
first three lines ran with the old R_PTAT (4.8 to 5.0 uA in M5); the IIP3
figures of the last two are with R_PTAT of 17.2 um.

The function bench gives 37.691 mW at tt (``signoff sim signoff/lna.toml
func --corner tt``), against 39.071 mW before.

13.7 Settling After Enable
--------------------------

The cascoded mirrors start about 3 ns later than the plain ones. At en the
master node must fall from vdd with the copy's 100 uA, and it slewed at
0.17 V/ns against 0.3 V/ns before, so the vb nodes began to rise at 26.5 ns
in place of 24 ns (tuning run, schematic, ss_cold). The core's gate networks
then settle with a time constant near 12 ns in both circuits, and what they
still move in the 90 to 110 ns window modulates the tone: the function
bench's largest spur is the pair of lines 50 MHz either side of it. The
attempts at the spur margin are given in the following table (tuning runs
of the extracted function deck with the final copy counts; the spur limit
is -40 dBc, and the previous circuit gave -42.54 dBc at ss_cold and
-42.20 dBc at ss_hot).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Spur at ss_hot
     - Result
   * - 1
     - Cascode bias of the first cut, with the 0.5 pF replica MIMs XCcs and XCcd
     - -40.33 dBc
     - margin 0.3 dB
   * - 2
     - vcasp sink four times (50 uA), or vcasp MIM 0 to 1.8 pF
     - not run
     - the current deficit at 90 ns unchanged within 1 % (schematic
       transient, ss_cold), so vcasp does not set the tail
   * - 3
     - Master and reference at 150 or 200 uA
     - not run
     - 4 to 5 % less deficit at 90 ns, for 0.09 to 0.18 mW
   * - 4
     - Main devices at L = 0.35 um, W = 3.5 um
     - -41.76 dBc
     - 12 % less deficit, but the copies then carry 12 % more at ff_hot
       than at tt, and 1.7 % more at tt than at L = 0.5 um
   * - 5
     - XCcs and XCcd removed
     - -41.42 dBc
     - taken for the first cut

The replica MIMs were removed because each held 0.45 pC of the charge that
the copies must bring at enable and filtered nothing that the core's gate
networks do not: NF is the same to 0.01 dB with and without them at tt
(3.864 dB) and at ss_low_1v62_hot (5.162 dB). The first cut gives
-42.49 dBc at ss_cold, -41.42 dBc at ss_hot, -41.52 dBc at ff_high_1v98_cold
and -42.76 dBc at ff_high_1v62_cold, so the spur row holds by 1.4 dB where
it held by 2.2 dB. The function bench's wall time rose from about 3.0 to
4.3 minutes a corner (two runs at once, the same 55,017 time points; the
machine's other load was not the same in the two runs).

13.8 Rows at the Ten Corners
----------------------------

The rows that the bias touches, before and after, are given in the
following tables (``signoff sim signoff/lna.toml ac noise sparam bias func
--corner`` the ten corners ``-j 2 --samples 0``, extracted). Each cell gives
before / after. First the small-signal rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gain (dB)
     - Flatness (dB)
     - NF (dB)
     - S11 (dB)
     - K, least
     - Delta, greatest
   * - tt
     - 11.834 / 11.776
     - 1.027 / 0.968
     - 3.807 / 3.864
     - -12.08 / -11.94
     - 15.97 / 16.96
     - 0.584 / 0.584
   * - ss_cold
     - 12.841 / 13.519
     - 1.471 / 1.099
     - 3.072 / 3.026
     - -12.06 / -12.08
     - 16.96 / 15.59
     - 0.608 / 0.606
   * - ss_hot
     - 11.769 / 12.131
     - 2.379 / 2.110
     - 4.664 / 4.660
     - -11.44 / -11.31
     - 19.52 / 19.36
     - 0.629 / 0.628
   * - ff_cold
     - 12.464 / 12.189
     - 0.947 / 0.915
     - 3.323 / 3.295
     - -9.75 / -10.07
     - 9.85 / 11.68
     - 0.572 / 0.566
   * - ff_hot
     - 10.374 / 10.122
     - 0.641 / 0.659
     - 4.498 / 4.572
     - -12.24 / -12.15
     - 13.63 / 15.59
     - 0.551 / 0.549
   * - ss_low_1v62_hot
     - 9.747 / 9.984
     - 1.339 / 1.141
     - 5.170 / 5.162
     - -11.68 / -11.59
     - 29.12 / 28.89
     - 0.602 / 0.601
   * - ff_high_1v62_cold
     - 13.949 / 13.964
     - 0.941 / 1.021
     - 2.808 / 2.825
     - -12.07 / -12.32
     - 8.43 / 8.55
     - 0.585 / 0.582
   * - ff_high_1v62_hot
     - 11.110 / 11.174
     - 1.507 / 1.421
     - 4.295 / 4.323
     - -11.16 / -11.04
     - 11.11 / 11.58
     - 0.587 / 0.585
   * - ff_high_1v98_cold
     - 15.147 / 14.862
     - 1.737 / 1.673
     - 2.895 / 2.871
     - -10.47 / -10.84
     - 6.05 / 7.22
     - 0.602 / 0.597
   * - ff_low_1v62_hot
     - 8.954 / 8.981
     - 0.989 / 0.920
     - 4.755 / 4.784
     - -11.89 / -11.78
     - 16.44 / 17.13
     - 0.554 / 0.552

Then the whole-circuit and enable rows (power is a row at tt alone; the
other corners are printed for the record).

.. list-table::
   :header-rows: 1

   * - Corner
     - Function gain (dB)
     - Power (mW)
     - Spur (dBc)
     - PD bias error (mV)
     - Largest vb node, en low (mV)
   * - tt
     - 12.797 / 12.688
     - 39.07 / 37.69
     - -55.4 / -52.8
     - 0.163 / 0.013
     - 0.44 / 0.40
   * - ss_cold
     - 14.034 / 14.503
     - 27.75 / 31.05
     - -42.5 / -42.5
     - 0.517 / 0.367
     - 0.37 / 0.33
   * - ss_hot
     - 13.597 / 13.788
     - 30.28 / 31.27
     - -42.2 / -41.4
     - 0.648 / 0.092
     - 0.37 / 0.33
   * - ff_cold
     - 13.361 / 13.062
     - 53.58 / 47.74
     - -70.4 / -65.2
     - 0.026 / 0.003
     - 0.55 / 0.51
   * - ff_hot
     - 11.070 / 10.823
     - 55.26 / 50.28
     - -72.6 / -68.0
     - 0.038 / 0.117
     - 1.18 / 1.08
   * - ss_low_1v62_hot
     - 10.927 / 11.049
     - 31.74 / 32.98
     - -66.6 / -64.7
     - 0.037 / 0.092
     - 0.46 / 0.40
   * - ff_high_1v62_cold
     - 14.822 / 14.896
     - 33.08 / 33.39
     - -44.1 / -42.8
     - 0.671 / 0.568
     - 0.37 / 0.35
   * - ff_high_1v62_hot
     - 12.200 / 12.203
     - 35.27 / 35.03
     - -46.7 / -45.4
     - 0.739 / 0.058
     - 1.03 / 0.94
   * - ff_high_1v98_cold
     - 16.670 / 16.300
     - 50.35 / 44.46
     - -44.1 / -41.5
     - 0.731 / 0.588
     - 0.43 / 0.42
   * - ff_low_1v62_hot
     - 9.808 / 9.800
     - 37.27 / 37.27
     - -70.6 / -67.7
     - 0.042 / 0.102
     - 1.12 / 1.01

The PD current with pd_en low is under 3e-8 uA at every corner, before and
after. IIP3 with PD on at the five corners of the specification is given
in the following table (``signoff sim signoff/lna.toml twotone --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0``, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dBm)
     - After (dBm)
     - Change (dB)
   * - tt
     - -2.199
     - -2.392
     - -0.19
   * - ss_cold
     - -7.967
     - -8.246
     - -0.28
   * - ss_hot
     - -6.450
     - -6.718
     - -0.27
   * - ff_cold
     - -4.820
     - -4.837
     - -0.02
   * - ff_hot
     - +3.450
     - +3.172
     - -0.28

No row that was met before is missed after, so no attempt at a broken row
was needed. The flatness at ff_high_1v62_hot is now met (1.507 to
1.421 dB), and the rows that were missed stay missed: least gain at
ff_low_1v62_hot (8.98 dB) and ss_low_1v62_hot (9.98 dB), flatness at ss_hot
(2.11 dB) and ff_high_1v98_cold (1.67 dB), NF at ss_low_1v62_hot
(5.16 dB), the function gain at ff_low_1v62_hot (9.80 dB) and IIP3 at
ss_cold and ss_hot. IIP3 falls 0.02 to 0.28 dB at the five corners, within
the 0.5 dB allowed.

The review expected the least gain at ff_hot to fall under 10 dB (B-R8),
because the old margin there came from the supply slope. It fell by
0.25 dB, to 10.12 dB, and holds, for a reason that is a corner effect of
this cut: at ff_hot the main devices' gate drive is 0.50 V, the master's own
cascode is left 0.19 to 0.20 V and works in triode, and the copies' main
devices sit 0.06 to 0.08 V above the master's, so each copy finger carries
6 to 7 % more than the master's at ff_hot (17.7 against 16.7 uA), and the
replicas there carry 5.7 % more than at tt. Cascodes of twice the width
(10 um fingers, diode of an eighth of their W/L) cut that excess to 2.5 %
(schematic operating points), but doubled the gate charge on vcasp and
raised the current deficit 90 ns after en by 15 %, so they were not built;
with them the ff_hot gain would sit nearer the review's figure.

13.9 Bias Bench
---------------

``benches/bias.sp`` reads each stage from its core device, on the p side:
M1 from its Ls as before, M2 from a bench-side copy of both halves of R2
held at vdd and yp, M4 from a copy held at outp, vbcd and vss, and M5 from a
copy held at xn, vbpd and vss, each by unit-gain controlled sources. The
figures that rows use, ``vb_off_max_v`` and ``i_pd_ua_off``, are read as
before. The readings were held against the devices themselves. On the
schematic (``signoff sim`` of a scratch copy of the bench that also prints
``@m.xlna.xcore...[id]``, ``--schematic``) the R2 copy equals M2 to five
digits at tt, ss_hot, ff_cold and ff_hot, and the Ls reading is 0.02 % under
M1 (1.8104 against 1.8108 mA at tt). On the extracted core the same copy,
summed against the drawn fingers' own currents, agrees as closely for M1
and M2. For M4 and M5 it did not at first: a copy as one device of nf = 26
(nf = 4) read 1.2 to 1.8 % (2.2 to 3.0 %) away from the drawn fingers at
ss_hot, ff_cold and ff_hot, though exactly at tt, because away from tt the
kit's model gives an array of nf fingers a different current from as many
single fingers at the same voltages (4.6115 against 4.5530 mA for 26
fingers at ss_hot, with ad, as, pd and ps making no difference). The copies
are therefore single drawn fingers times the core's count, and read the
extracted core exactly at every corner tried. The same effect makes the
schematic and the extracted core differ by 1 to 3 % in M1, M2, M4 and M5
at those corners, so the extraction's operating point is the schematic's
only at tt.

13.10 Main-Path Current Law, on the First Cut
---------------------------------------------

The plan's sweep of the main-path current law (Section B7 of the plan) ran
on the old circuit and scaled every stage by the CS stage's supply ratio
(review B-R9). It was run again on the first cut, whose copies no
longer follow the supply, so the reference alone is scaled: by T / 300.15 K
for PTAT, by R1 at tt over R1 at the corner for 1/R (a res_high_po of R1's
size, 333.3 ohm at tt, 278.2 to 389.9 ohm at the corners) and by both for
PTAT/R. The runs are ``signoff sim benches/crossings.toml ac noise bias
--corner`` C ``--at ibias_ua=``... on a scratch copy of the project whose
``benches/board.sp`` reads ``Ibias`` as ``{ibias_ua*1e-6}``, extracted, at
the fourteen corners of ``benches/crossings.toml``. The results are given
in the following table; each cell gives the reference current (uA), then
least gain (dB) / flatness (dB) / NF at 1.8 GHz (dB) / supply power (mW,
the bias bench's operating-point current times vdd, which reads 1.3 % above
the function bench at tt). The limits are 10 dB, 1.5 dB and 5 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Constant
     - PTAT
     - 1/R
     - PTAT/R
   * - tt
     - 100.0: 11.78 / 0.97 / 3.86 / 38.2
     - 100.0: 11.78 / 0.97 / 3.86 / 38.2
     - 100.0: 11.78 / 0.97 / 3.86 / 38.2
     - 100.0: 11.78 / 0.97 / 3.86 / 38.2
   * - ss_cold
     - 100.0: 13.52 / 1.10 / 3.03 / 32.3
     - 77.7: 12.34 / 1.60 / 3.21 / 25.5
     - 90.3: 13.13 / 1.28 / 3.09 / 29.4
     - 70.2: 11.75 / 1.84 / 3.30 / 23.1
   * - ss_hot
     - 100.0: 12.13 / 2.11 / 4.66 / 32.6
     - 119.3: 12.80 / 1.73 / 4.50 / 38.6
     - 85.8: 11.35 / 2.49 / 4.85 / 28.2
     - 102.4: 12.24 / 2.06 / 4.63 / 33.3
   * - ff_cold
     - 100.0: 12.19 / 0.92 / 3.30 / 47.9
     - 77.7: 11.65 / 0.78 / 3.24 / 38.5
     - 119.3: 12.53 / 1.01 / 3.35 / 55.8
     - 92.7: 12.03 / 0.87 / 3.27 / 44.9
   * - ff_hot
     - 100.0: 10.12 / 0.66 / 4.57 / 50.4
     - 119.3: 10.56 / 0.55 / 4.49 / 58.5
     - 113.4: 10.44 / 0.58 / 4.51 / 56.1
     - 135.4: 10.83 / 0.57 / 4.45 / 65.1
   * - ss_low_1v62_hot
     - 100.0: 9.98 / 1.14 / 5.16 / 33.1
     - 119.3: 10.50 / 0.89 / 4.99 / 39.1
     - 113.9: 10.39 / 0.95 / 5.03 / 37.4
     - 135.9: 10.66 / 0.74 / 4.92 / 44.3
   * - ff_high_1v62_cold
     - 100.0: 13.96 / 1.02 / 2.82 / 35.1
     - 77.7: 13.42 / 0.86 / 2.86 / 27.9
     - 90.0: 13.75 / 0.95 / 2.83 / 31.9
     - 69.9: 13.08 / 0.91 / 2.89 / 25.3
   * - ff_high_1v62_hot
     - 100.0: 11.17 / 1.42 / 4.32 / 36.5
     - 119.3: 11.64 / 1.24 / 4.20 / 42.7
     - 85.5: 10.68 / 1.60 / 4.46 / 31.8
     - 102.0: 11.23 / 1.40 / 4.31 / 37.2
   * - ff_high_1v98_cold
     - 100.0: 14.86 / 1.67 / 2.87 / 46.7
     - 77.7: 14.29 / 1.40 / 2.82 / 37.6
     - 90.0: 14.63 / 1.55 / 2.84 / 42.6
     - 69.9: 14.03 / 1.29 / 2.81 / 34.3
   * - ff_low_1v62_hot
     - 100.0: 8.98 / 0.92 / 4.78 / 37.4
     - 119.3: 9.39 / 0.79 / 4.65 / 43.7
     - 113.4: 9.29 / 0.82 / 4.69 / 41.8
     - 135.4: 9.63 / 0.71 / 4.58 / 48.8
   * - ss_low_1v62_cold
     - 100.0: 10.90 / 0.70 / 3.43 / 32.8
     - 77.7: 10.00 / 0.83 / 3.63 / 25.9
     - 119.8: 11.19 / 0.75 / 3.34 / 39.0
     - 93.1: 10.72 / 0.67 / 3.48 / 30.7
   * - ss_low_1v98_cold
     - 100.0: 11.36 / 0.80 / 3.36 / 41.7
     - 77.7: 10.59 / 0.69 / 3.51 / 33.0
     - 119.8: 11.79 / 0.88 / 3.29 / 49.3
     - 93.1: 11.18 / 0.76 / 3.39 / 39.0
   * - ss_low_1v98_hot
     - 100.0: 10.84 / 0.95 / 5.00 / 42.1
     - 119.3: 11.55 / 0.79 / 4.83 / 49.6
     - 113.9: 11.37 / 0.77 / 4.87 / 47.5
     - 135.9: 11.81 / 0.85 / 4.74 / 56.1
   * - ff_high_1v98_hot
     - 100.0: 12.55 / 1.12 / 4.11 / 49.2
     - 119.3: 13.07 / 0.95 / 4.03 / 57.1
     - 85.5: 12.04 / 1.30 / 4.20 / 43.1
     - 102.0: 12.61 / 1.10 / 4.10 / 50.0

No law meets every row. The constant law misses gain at ff_low_1v62_hot
(8.98 dB) and ss_low_1v62_hot (9.98 dB), flatness at ss_hot (2.11 dB) and
ff_high_1v98_cold (1.67 dB), and NF at ss_low_1v62_hot (5.16 dB), and meets
NF at ss_low_1v98_hot by 0.004 dB (4.996 dB, against 4.89 dB before the
change). PTAT takes gain and NF at ss_low_1v62_hot inside their limits
(10.50 and 4.99 dB) and flatness at ff_high_1v98_cold to 1.40 dB, but breaks
flatness at ss_cold (1.60 dB), brings ss_low_1v62_cold to 10.004 dB and
adds 6 mW at ss_hot. PTAT/R lifts ff_low_1v62_hot most (9.63 dB, still
short) and breaks flatness at ss_cold (1.84 dB). 1/R takes flatness at
ss_hot to 2.49 dB, and at ff_high_1v62_hot (1.60 dB) and ff_high_1v98_cold
(1.55 dB) over the limit. Every law leaves ff_low_1v62_hot under 10 dB, by
0.37 dB at best. The constant law is kept: it breaks no row that holds
today, and the rows it misses lie at the hot low-resistor crossings, at
ss_hot and at ff_high_1v98_cold, where the drawn core's bandwidth, not the
bias law, sets them.

13.11 Not in This Cut
---------------------

The CG cascode (plan B3), the CD replica loop (B-R5) and the M5 cascode
(B-R6) change the core and were not built. Their share of the remaining
supply slopes is given in Section 13.5: up to 20 points on the CG current,
up to 8 on the CD current and up to 9 on the PD current. The review's
figures for them (B-R4 to B-R6, B-R10) stand.

14. Run Time of the Sign-off
============================

The last whole sign-off in continuous integration, ``signoff run
signoff/lna.toml`` within ``.ci/run`` on a clean clone, took 53 minutes 54
seconds on 8 cores: 20 minutes for the rows at the ten corners and the
twenty mismatch samples, and 34 minutes for the three planted faults. This
section gives what each bench costs, what was cut, what was kept and why,
and the planted faults' new targets.

Every figure of this section is extracted (``lna_core`` extracted, capacitance
only; ``lna_bias`` and ``lna_decap`` schematic) and comes from ``signoff sim
signoff/lna.toml BENCH --corner CORNER --samples 0 -j 1``, run on commit
4bcea44 for the figures marked before and on the commits of this section
for those marked after, unless it says otherwise. A CPU time is the user
and system seconds of the whole ``signoff sim`` command, its ngspice, Python
and Icarus children included, with one bench at a time and no other run of
this worker on the machine; the machine's 8 cores were shared with other
work, at a load average of 1.2 to 4.6 during the runs marked before and
2.2 to 3.6 during those marked after. Runs made while other benches of
this work ran beside them are marked loaded, and their CPU times are 30 to
90 % longer.

14.1 Cost of Each Bench
-----------------------

The CPU time of each bench at tt, before and after, is given in the
following table. The sign-off runs every bench at each of the ten corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - CPU before
     - CPU after
   * - ac, sparam, noise, loop, supply, bias
     - small-signal analyses and operating points
     - 36.6 s together
     - 31.7 s together
   * - twotone
     - two 30 ns transients, PD on at -40 and -30 dBm per tone
     - 166 s (217 s under a heavier load)
     - 41.9 s
   * - pdlift
     - four 30 ns transients, PD on and off
     - 322.1 s
     - 82.4 s
   * - func
     - one 110 ns transient from power-up
     - 157.6 s
     - 71.1 s
   * - p1db
     - 15 ns transients, twelve levels before and nine after
     - 532.0 s
     - 87.7 s
   * - model
     - two ``.ac`` and two ``.noise`` runs, seven two-tone transients, six
       desense transients before and four after, the model in Icarus
     - 1354.3 s
     - 633.5 s

The model bench logs each step (``model_bench.log`` in its run folder). Its
steps at tt are given in the following table, in CPU seconds.

.. list-table::
   :header-rows: 1

   * - Step
     - Before
     - After
   * - ``.ac`` and ``.noise``
     - 4.2
     - 3.8
   * - two-tone sweep, seven transients
     - 672.3
     - 274.3
   * - desense test, six and then four transients of 1 ps steps
     - 634.2
     - 317.2
   * - fits, blocker runs and two-tone runs of the model in Icarus
     - 35.4
     - 31.3

A coarser step saves less than its count of steps suggests, because each
step then takes more Newton iterations: the pdlift bench at tt took 322 s of
CPU in 1 ps steps (alone) and, loaded, 256 s in 2 ps steps, 154 s in 4 ps
steps and 103 s in 8 ps steps (82 s alone). Saving only the nodes that a
bench reads (``.save``) changes no figure and is kept in every transient
deck. The KLU solver as well (``.option klu``, two-tone bench in 1 ps steps
at tt, loaded) gave figures equal to the sixth digit in 193 s against
217 s, a gain inside the spread that the load gives, so the default solver
was kept.

14.2 Budget of the Whole Sign-off
---------------------------------

The budget of ``signoff run signoff/lna.toml`` follows from the CPU times of
Section 14.1, taken at tt for every corner: the spec group runs each bench
at the ten corners and the two-tone bench on twenty mismatch samples at tt,
and each planted fault runs the bench of its row at every corner of that
row. The other corners cost as much as tt within the load's spread (pdlift,
loaded: 589 to 618 s at ss_cold and ff_high_1v98_cold in 1 ps steps, 81 to
84 s after). The builds and extractions of the faulted copies are not
counted; the planted fault of ``signoff/lna_core.toml`` took 19 s for its
build, extraction and check. The budget is given in the following table, in core-minutes of
this machine.

.. list-table::
   :header-rows: 1

   * - Group
     - Runs
     - Before
     - After
   * - spec, benches at ten corners
     - 10 of each bench
     - 428.1
     - 158.0
   * - spec, iip3_mismatch
     - 20 twotone
     - 55.3
     - 14.0
   * - fault swapped_cs_input, function_tt
     - 1 func
     - 2.6
     - 1.2
   * - fault pd_replica_ratio, iip3 and then pd_lift
     - 10 twotone, then 1 pdlift
     - 27.7
     - 1.4
   * - fault pd_replica_ratio_model, model_iip3_on and then model_pd_lift
     - 10 model, then 1 model
     - 225.7
     - 10.6
   * - whole sign-off
     -
     - 739.4
     - 185.2

The budget before gives 188 minutes on 8 cores here (the spec group on 8
cores, then the faults two at a time) against the 54 minutes measured in
CI, so this machine, shared as it was, ran the benches about 3.5 times
slower. The budget after gives 32 minutes on 8 cores and 97 minutes on 2
cores here, or about 9 and 28 minutes scaled to the CI machine. Its floor
on any number of cores is one run of the model bench, which the fault
pd_replica_ratio_model needs alone: 10.6 minutes here, 3 in CI. The model
bench is 63 % of the budget after, and half of each of its runs is the
four desense records in 1 ps steps (Section 14.6).

14.3 Figures That Move With the Window
--------------------------------------

Shorter settling was tried first on the records of the runs before, by
cutting each record short, which is what a shorter transient gives, since
every step up to the cut is the same. The two-tone bench's IIP3 at -40 dBm
per tone with PD on, over the window of 10 ns that ends at each time, is
given in the following table (before, 1 ps steps; the bench's window ends
at 30 ns).

.. list-table::
   :header-rows: 1

   * - Window ends at
     - tt
     - ss_cold
     - ff_high_1v98_cold
   * - 20 ns
     - -2.256 dBm
     - -8.041 dBm
     - -11.267 dBm
   * - 22 ns
     - -1.828 dBm
     - -7.705 dBm
     - -11.148 dBm
   * - 24 ns
     - -2.152 dBm
     - -7.845 dBm
     - -11.238 dBm
   * - 26 ns
     - -2.206 dBm
     - -7.887 dBm
     - -11.263 dBm
   * - 28 ns
     - -2.375 dBm
     - -8.025 dBm
     - -11.353 dBm
   * - 30 ns
     - -2.199 dBm
     - -7.967 dBm
     - -11.279 dBm

The figure moves by 0.1 to 0.2 dB between windows ending 24 and 30 ns, and
the IM3 lines of the model bench's records at tt, at every level and in both
modes, by up to 0.8 dB (-30 dBm, PD on) and 0.2 dB (-10 dBm).
The linear stand-in's lines stay 100 dB or more under them, so the board's
settling is not the cause; the IM3 of the circuit itself still moves after
20 ns. A shorter settling therefore moves IIP3 by more than 0.1 dB and a3
by more than 0.2 dB, and the settling of 20 ns was kept in every two-tone
record. The P1dB bench's gain above -10 dBm per tone differs by 0.15 to
0.18 dB between the first and second halves of its window (tt), because the
bias still shifts under the large tone, and P1dB over a 5 ns window moved
by 0.15 dB against the 10 ns window, so its settling and window were kept
too. The desense records of the model bench are far more sensitive, as
Section 14.6 gives.

14.4 Step of the Transient Benches
----------------------------------

The step was coarsened where the figures hold. The two-tone, PD-lift,
function and P1dB benches now run in 8 ps steps (1 ps, and 2 ps for
func, before), and P1dB drops the levels of -24, -4 and -2 dBm, which lie
away from its 1 dB point (-9.3 dBm at tt, -14.3 at ss_cold, -11.8 at
ff_high_1v98_cold): every kept level is the same transient, so the
bracketing pair and the figure do not change. In 4 ps steps the pdlift
figures moved by 0.013 dB at most at the three corners; in 8 ps by 0.035 dB
at most, with the IM3 lines still 70 dB or more over the linear stand-in's
(103 dB before), against the limits of 0.1 dB and 20 dB. The runs after are
given in the following tables; the two-tone bench first, whose figures
before at ss_cold and ff_high_1v98_cold are those of the PD-on records of
the pdlift runs, the same transients.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_high_1v98_cold, before
     - ff_high_1v98_cold, after
   * - IIP3 at -40 dBm, dBm
     - -2.199
     - -2.191
     - -7.967
     - -7.963
     - -11.279
     - -11.280
   * - IIP3 at -30 dBm, dBm
     - -1.938
     - -1.932
     - -7.618
     - -7.614
     - -10.572
     - -10.571
   * - IIP3, dBm
     - -2.199
     - -2.191
     - -7.967
     - -7.963
     - -11.279
     - -11.280
   * - IM3 over the stand-in, dB
     - 103.146
     - 69.705
     - 114.682
     - 81.248
     - 121.306
     - 87.884

The PD-lift bench is given next.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_high_1v98_cold, before
     - ff_high_1v98_cold, after
   * - IIP3, PD on, dBm
     - -2.199
     - -2.191
     - -7.967
     - -7.963
     - -11.279
     - -11.280
   * - IIP3, PD off, dBm
     - -4.422
     - -4.387
     - -9.369
     - -9.365
     - -12.582
     - -12.587
   * - IIP3 lift, dB
     - 2.223
     - 2.196
     - 1.401
     - 1.402
     - 1.303
     - 1.307
   * - IM3 over the stand-in, dB
     - 103.146
     - 69.705
     - 114.682
     - 81.248
     - 121.306
     - 87.884

The function bench is given next (2 ps before).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_high_1v98_cold, before
     - ff_high_1v98_cold, after
   * - gain, dB
     - 12.797
     - 12.796
     - 14.034
     - 14.032
     - 16.670
     - 16.671
   * - supply power, mW
     - 39.071
     - 39.070
     - 27.747
     - 27.746
     - 50.351
     - 50.350
   * - largest spur, dBc
     - -55.383
     - -55.372
     - -42.540
     - -42.535
     - -44.106
     - -44.094
   * - PD bias error, mV
     - 0.163
     - 0.165
     - 0.517
     - 0.520
     - 0.731
     - 0.733

The P1dB bench is given last. Its nine levels after give the figures of
all twelve in 8 ps steps to the fourth digit. In 4 ps steps it gave
-9.310 dBm at tt and -14.323 dBm at ss_cold, as close to the 1 ps figures as
8 ps steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_high_1v98_cold, before
     - ff_high_1v98_cold, after
   * - input P1dB, dBm
     - -9.275
     - -9.313
     - -14.272
     - -14.329
     - -11.731
     - -11.776
   * - small-signal gain, dB
     - 12.823
     - 12.823
     - 14.154
     - 14.152
     - 16.757
     - 16.758

14.5 Records of the Model Bench
-------------------------------

The model bench was to cost about 4 core-minutes a corner, with every
fitted term within 0.2 dB in magnitude (and its phase within 1.3 degrees,
which moves the term as much) and iip3_error_db within 0.2 dB of the
figures before. The attempts, at tt unless they say otherwise, are given in
the following table. Attempts 1 and 2 are whole runs of the model bench on
copies of its decks. Attempts 3 to 7 refit records with ``python3 -m
measure.model_bench --records`` on the code of this section, which reads
the wanted tone alone from the AC record; their records are those of the
runs before, mixed with those of attempts 1 and 2 and, at ss_cold and
ff_high_1v98_cold, with a run of the -20 and -10 dBm levels alone in 4 ps
steps. Attempt 7 was then run whole at the three corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Records
     - Largest move
     - CPU, tt
   * - 1
     - every transient in 4 ps steps
     - b3, PD on, 0.77 dB; m3, PD off, 0.32 dB; IIP3 0.012 dB
     - 545 s, loaded
   * - 2
     - every transient in 2 ps steps
     - b3, PD on, 0.57 dB; odd terms 0.034 dB at most
     - 938 s, loaded
   * - 3
     - as before, the wanted tone alone from the ``.ac`` gain at 1.80 GHz
       in place of its two transients
     - c3, PD off, 0.047 dB and 0.26 degrees
     - two transients fewer
   * - 4
     - as 3, without the -20 dBm levels
     - a5, PD on, 0.33 dB
     - two transients fewer
   * - 5
     - as 3, without the -10 dBm levels
     - a5, PD off, 15.4 dB
     - two transients fewer
   * - 6
     - as 3, the two-tone levels in 2 ps steps, the desense records as
       before
     - 0.041 dB and 0.37 degrees at tt, 0.096 dB at ss_cold, 0.048 dB and
       0.73 degrees at ff_high_1v98_cold
     - not run whole
   * - 7
     - as 6, the -20 and -10 dBm levels in 4 ps steps
     - 0.037 dB and 0.40 degrees at tt, 0.096 dB at ss_cold, 0.048 dB and
       0.73 degrees at ff_high_1v98_cold
     - 633.5 s, alone

Attempt 3 holds because the wanted tone, 60 dB under the blocker, is alone
a small-signal tone: its transient gain agrees with the ``.ac`` gain within
0.013 dB and 0.05 degrees at tt. Attempts 1 and 2 failed on the blocker
terms, which moved by 0.3 to 0.8 dB under any change of the desense
records' step (Section 14.6), and attempt 1 also on m3, which rests on the
split between the two IM3 lines at one level. Attempts 4 and 5 failed on
a5, which is fitted to the lines above the small-signal level, and whose
fit is off by 1 to 10 dB at those levels (Section 11.1), so each level
weighs in it. Attempt 7 was built: the -40 and -30 dBm levels of a3 and m3
in 2 ps steps, the -20 and -10 dBm levels of a5 in 4 ps steps, the desense
records as before but for the wanted tone alone. The bench also prints
model_iip3_lift_db (Section 14.7). Its figures, run after at the three
corners, are given in the following table as the move of each term, after
less before.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_high_1v98_cold
   * - a3, PD on
     - -0.024 dB, -0.10 deg
     - -0.014 dB, -0.01 deg
     - -0.028 dB, +0.00 deg
   * - m3, PD on
     - -0.034 dB, -0.37 deg
     - -0.096 dB, -0.43 deg
     - -0.043 dB, -0.73 deg
   * - a5, PD on
     - +0.036 dB, -0.40 deg
     - +0.011 dB, -0.04 deg
     - -0.002 dB, -0.03 deg
   * - b3, PD on
     - -0.019 dB, -0.02 deg
     - -0.024 dB, +0.06 deg
     - -0.048 dB, -0.10 deg
   * - c3, PD on
     - -0.006 dB, -0.31 deg
     - -0.047 dB, +0.09 deg
     - -0.011 dB, +0.08 deg
   * - a3, PD off
     - -0.004 dB, +0.00 deg
     - -0.001 dB, +0.00 deg
     - -0.002 dB, -0.02 deg
   * - m3, PD off
     - +0.001 dB, -0.05 deg
     - +0.028 dB, -0.37 deg
     - -0.026 dB, +0.08 deg
   * - a5, PD off
     - +0.031 dB, +0.39 deg
     - +0.006 dB, +0.07 deg
     - +0.002 dB, -0.00 deg
   * - b3, PD off
     - -0.017 dB, -0.00 deg
     - -0.013 dB, +0.02 deg
     - -0.013 dB, +0.01 deg
   * - c3, PD off
     - -0.037 dB, -0.22 deg
     - -0.021 dB, +0.01 deg
     - -0.008 dB, -0.01 deg
   * - a1, PD on
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - a1, PD off
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - high-pass corner
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - pole
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - Q of the pole
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - NF, PD on
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - NF, PD off
     - +0.000 dB
     - +0.000 dB
     - +0.000 dB
   * - iip3_error_db
     - 0.006 to 0.006 dB
     - 0.007 to 0.007 dB
     - 0.035 to 0.035 dB
   * - model IIP3, PD on
     - -2.193 to -2.187 dBm
     - -7.974 to -7.971 dBm
     - -11.314 to -11.310 dBm
   * - model lift
     - 1.615 to 1.619 dB
     - 0.681 to 0.683 dB
     - -0.167 to -0.163 dB

The bench after costs 633.5 s at tt, not the 4 core-minutes that were
sought: the four desense records in 1 ps steps are 317.2 s of it. They cannot be shortened or coarsened without moving the blocker
terms, for the reason of Section 14.6.

14.6 Blocker Records Under a Rectangular Window
-----------------------------------------------

The model bench fits b3 and c3 to the drop of a -70 dBm wanted tone at
1.80 GHz under a -10 dBm blocker, taken from a rectangular, coherent 10 ns
window that ends at 30 ns. Cutting those records short, as in Section 14.3,
shows that the drop under a rectangular window does not settle: its values
at tt, PD on, over windows that end at 22, 26 and 30 ns are given in the
following table, beside the same records under a Hann window over the same
coherent span (before, 1 ps steps).

.. list-table::
   :header-rows: 1

   * - Window ends at
     - Rectangular, 1.0 GHz
     - Rectangular, 2.4 GHz
     - Hann, 1.0 GHz
     - Hann, 2.4 GHz
   * - 22 ns
     - 0.73 dB
     - -3.85 dB
     - 2.97 dB
     - 2.10 dB
   * - 26 ns
     - 1.93 dB
     - 4.88 dB
     - 2.85 dB
     - 1.70 dB
   * - 30 ns
     - 3.35 dB
     - 0.46 dB
     - 2.78 dB
     - 1.79 dB

At ss_cold the rectangular drops over the same windows range from -3.1 to
+9.8 dB (the Hann drops 4.2 to 8.0 dB), and at ff_high_1v98_cold from -2.3
to +6.2 dB (Hann 3.7 to 6.3 dB). The blocker's output still settles, as the
P1dB bench's gain does, and under a rectangular window a change of its
envelope by 1 to 2 % over the window leaks into the wanted tone's bin, six
and eight bins away, as much as the wanted tone itself, 60 dB under the
blocker. A Hann window, whose leakage falls as the cube of the distance in
bins, leaves the drops within 0.15 dB from 26 to 30 ns. The model's own records show no such
leakage (rectangular and Hann within 0.01 dB, blocker terms at 0 and at 1).
So the committed blocker terms reproduce a leakage figure, not the
circuit's drop: at tt the transistors lose 2.8 dB and 1.8 dB at 1.0 and
2.4 GHz under a Hann window, not seven times as much at 1.0 GHz as at
2.4 GHz (Section 11.3), and the model with its blocker terms at 0 already
loses 1.75 and 1.85 dB. The same leakage moves the blocker terms by 0.3 to
0.8 dB with the step alone (Section 14.5, attempts 1 and 2), while the Hann
drops in 1, 2 and 4 ps steps agree within 0.03 dB.

The desense records were therefore kept as they were, in 1 ps steps, so
that the committed terms stand. Taking the wanted tone's gain through a
Hann window over the same coherent span, in the transistors' records and
the model's alike, would let the desense records run in 4 ps steps, about 200 s less at each
corner (about 37 core-minutes of the budget after, which would fall to
about 148); it changes the blocker terms by dB and needs ``make model-terms``, ``make
blocker-records`` and ``make desense-check`` again, so it is left as an
open item of the model.

14.7 Planted Faults
-------------------

Each planted fault now runs the bench of one row at one corner.
``tests/faults/swapped_cs_input.patch`` stays on function_tt.
``tests/faults/pd_replica_ratio.patch`` (the PD replica drawn as one PD
device in place of ten) fails pd_lift, set at tt, in place of iip3 at the
ten corners, and through the model a new row of the project's own,
model_pd_lift, on the model bench's model_iip3_lift_db (the model's own
IIP3 with PD on less its IIP3 with PD off, at least 6 dB, at tt alone),
in place of model_iip3_on at the ten corners. The figures of the clean and
patched copies at tt (``git apply`` of the patch in a scratch clone, ``make
layout``, the benches after) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - Patched
     - Row
   * - func.gain_db, swapped_cs_input
     - 12.80 dB
     - 3.75 dB
     - function_tt, at least 10 dB: caught
   * - pdlift.iip3_lift_db, pd_replica_ratio
     - 2.20 dB
     - -0.47 dB
     - pd_lift, at least 6 dB: missed on both
   * - pdlift.iip3_on_dbm, pd_replica_ratio
     - -2.19 dBm
     - -4.86 dBm
     - (pd_lift's PD-on half)
   * - model.model_iip3_lift_db, pd_replica_ratio
     - 1.62 dB
     - -1.06 dB
     - model_pd_lift, at least 6 dB: missed on both
   * - model.model_iip3_dbm, pd_replica_ratio
     - -2.19 dBm
     - -4.87 dBm
     - (model_pd_lift's PD-on half)

The wrong replica takes the lift below zero: IIP3 with PD on falls by 2.7
dB while IIP3 with PD off stays within 0.01 dB. Because the clean copy
misses pd_lift (2.2 dB against 6 dB) and the model follows it, neither
entry of the fault can be told from the clean copy, and both stand in
``signoff/pending`` with these figures, as does model_pd_lift itself,
until pd_lift holds. The model's lift takes its PD-off IIP3 at -30 dBm per
tone alone (IIP3_LEVELS of the model bench), so it reads 1.62 dB at tt where
the transistors' two-level lift reads 2.20 dB.
