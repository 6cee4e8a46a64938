.. ---------------------------------------------------------------------------
.. notes_ci.rst    Design notes: run time of the sign-off
.. ---------------------------------------------------------------------------

12. Run Time of the Sign-off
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

12.1 Cost of Each Bench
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

12.2 Budget of the Whole Sign-off
---------------------------------

The budget of ``signoff run signoff/lna.toml`` follows from the CPU times of
Section 12.1, taken at tt for every corner: the spec group runs each bench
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
four desense records in 1 ps steps (Section 12.6).

12.3 Figures That Move With the Window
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
Section 12.6 gives.

12.4 Step of the Transient Benches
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

12.5 Records of the Model Bench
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
records' step (Section 12.6), and attempt 1 also on m3, which rests on the
split between the two IM3 lines at one level. Attempts 4 and 5 failed on
a5, which is fitted to the lines above the small-signal level, and whose
fit is off by 1 to 10 dB at those levels (Section 11.1), so each level
weighs in it. Attempt 7 was built: the -40 and -30 dBm levels of a3 and m3
in 2 ps steps, the -20 and -10 dBm levels of a5 in 4 ps steps, the desense
records as before but for the wanted tone alone. The bench also prints
model_iip3_lift_db (Section 12.7). Its figures, run after at the three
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
terms, for the reason of Section 12.6.

12.6 Blocker Records Under a Rectangular Window
-----------------------------------------------

The model bench fits b3 and c3 to the drop of a -70 dBm wanted tone at
1.80 GHz under a -10 dBm blocker, taken from a rectangular, coherent 10 ns
window that ends at 30 ns. Cutting those records short, as in Section 12.3,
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
0.8 dB with the step alone (Section 12.5, attempts 1 and 2), while the Hann
drops in 1, 2 and 4 ps steps agree within 0.03 dB.

The desense records were therefore kept as they were, in 1 ps steps, so
that the committed terms stand. Taking the wanted tone's gain through a
Hann window over the same coherent span, in the transistors' records and
the model's alike, would let the desense records run in 4 ps steps, about 200 s less at each
corner (about 37 core-minutes of the budget after, which would fall to
about 148); it changes the blocker terms by dB and needs ``make model-terms``, ``make
blocker-records`` and ``make desense-check`` again, so it is left as an
open item of the model.

12.7 Planted Faults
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
