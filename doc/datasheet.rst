.. ---------------------------------------------------------------------------
.. datasheet.rst    Wideband differential LNA with post-distortion, SKY130
.. ---------------------------------------------------------------------------

=====================================================
Wideband Differential LNA, 0.5 to 2.5 GHz: Datasheet
=====================================================

1. Design
=========

The IP is a fully differential low-noise amplifier for 0.5 to 2.5 GHz on
SKY130 (sky130A), drawn for a receiver whose mixer is a passive switch pair.
Each side has a common-gate (CG) input device M1 matched to 50 ohm, a
cascoded common-source (CS) device M2 that senses the same input node and
cancels the CG channel's noise, and a common-drain (CD) combiner (follower
M3 over sink M4) that sums the two paths and drives the mixer. A pair M5 in
weak inversion senses the outputs and feeds a third-order current back into
the CG drains with its drains crossed, which post-distorts away part of the
main path's IM3 (PD). Its current follows a PTAT law set by a res_high_po.
Mirrors from a 100 uA reference bias every stage through unit-finger
replicas. There is no trim.

The block diagram is given below, for one side; the other side is its
mirror image.

::

   board                          |  chip (lna_core)
   +v/2 -50R- Cblk -+- Lbond -+--|- inp -+- M1p CG -- xp -||- M3p CD -+-- outp -> mixer pair, 0.5 pF
                    |         |          |   R1               ^       |
                    Ls       Cpad        |                    |  +- M5p PD <-||- outn (crossed)
                    |         |          +- M2p CS -- yp -||- M4p sink
                   gnd       vss             R2 (cascoded)
   lna_bias: ibias, en, pd_en -> vbcg (M1), vbcs (M2), vbcd (M4), vbpd (M5)
   lna_decap: damped supply decoupling between vdd and vss

The blocks are given in the following table. Each is one hand-written SPICE
subcircuit. The four signal-path blocks form the drawn core ``lna_core``.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Content
   * - ``lna_cg``
     - ``circuit/lna_cg.spice``
     - CG pair M1, R1 loads, gate decoupling
   * - ``lna_cs``
     - ``circuit/lna_cs.spice``
     - cascoded CS pair M2, AC-coupled gates, R2 loads
   * - ``lna_cd``
     - ``circuit/lna_cd.spice``
     - followers M3, sinks M4, neutralisation capacitors
   * - ``lna_pd``
     - ``circuit/lna_pd.spice``
     - PD pair M5, phase-lead coupling at its gates
   * - ``lna_bias``
     - ``circuit/lna_bias.spice``
     - reference, replicas, PTAT law of the PD current, enables
   * - ``lna_decap``
     - ``circuit/lna_decap.spice``
     - damped MIM decoupling
   * - ``lna_core``, ``lna``
     - ``circuit/lna_core.spice``, ``circuit/lna.spice``
     - assemblies
   * - model
     - ``model/lna_model.sv``
     - real-number behavioural model (Section 6)

The IP has no clocked logic. ``en`` and ``pd_en`` are static CMOS inputs
inside ``lna_bias``, so there is no logic testbench and no digital
(OpenROAD) flow.

2. Pins and Modes
=================

The pins of ``lna`` are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - RF input, pad side; DC path to ground through the off-chip Ls
   * - ``outp``, ``outn``
     - output
     - RF output, DC-coupled to the mixer switch sources
   * - ``ibias``
     - input
     - 100 uA reference current sunk into the block
   * - ``en``
     - input
     - 1 enables every bias; 0 pulls every bias node to vss
   * - ``pd_en``
     - input
     - 1 enables the PD pair; 0 cuts its bias to vss
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

The modes are given in the following table.

.. list-table::
   :header-rows: 1

   * - ``en``
     - ``pd_en``
     - Mode
   * - 0
     - x
     - off; every bias node at vss, the PD current under 0.1 uA
   * - 1
     - 0
     - amplifier, PD off
   * - 1
     - 1
     - amplifier, PD on (normal operation)

Every figure of Section 4 holds in both amplifier modes unless it names a
mode. IIP3, function, power and the PD loop are taken with PD on, and gain,
flatness, S11, K and NF with the worse of the two modes.

3. Operating Conditions
=======================

The IP is specified from 1.62 to 1.98 V and from -40 to 85 C, with the
kit's process, resistor and capacitor corners. The sign-off runs the eleven
corners in the following table: the five of the specification and six
crossings of the ranges at which a row was missed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
   * - ss_low_1v62_hot
     - ss
     - 1.62
     - 85
     - low
   * - ss_high_1v98_cold
     - ss
     - 1.98
     - -40
     - high
   * - ff_high_1v62_cold
     - ff
     - 1.62
     - -40
     - high
   * - ff_high_1v62_hot
     - ff
     - 1.62
     - 85
     - high
   * - ff_high_1v98_cold
     - ff
     - 1.98
     - -40
     - high
   * - ff_low_1v62_hot
     - ff
     - 1.62
     - 85
     - low

Every figure is referred to the balanced 100 ohm port of an ideal balun.
Outside the drawn core, each side has a 100 pF DC block, an Ls of 25 nH to
ground (1 ohm DCR, Q of 15 at 2 GHz), a 1 nH input bond wire and a 150 fF
pad. The supply and ground each come through a 1 nH bond wire. Each output
drives a mixer switch pair held on (two nfet_01v8 of 20 um by 0.15 um) with
a 0.5 pF cap_mim_m3_1 load. The reference is an ideal 100 uA source, and
``en`` and ``pd_en`` are driven through 1 kohm.

4. Results
==========

4.1 Summary
-----------

The figures below come from one whole sign-off run, ``signoff run
signoff/lna.toml``, within a clean-clone run of ``.ci/run`` on commit
9b5dd5c (SIGNOFF OPEN, 1895 s for the rows on 8 cores). The core
``lna_core`` is drawn and extracted (capacitance only), and ``lna_bias``
and ``lna_decap`` are schematics, so every figure of this section is
extracted unless it says otherwise. The tables of this section are written
by ``doc/tables.py`` (``make tables``) from that run's folder, and judge
nothing themselves. The status column holds the sign-off's own words, which
say "on the schematic" for every row because ``lna_bias`` and ``lna_decap``
are simulated from their netlists; the core in those runs is extracted.

Each IIP3 figure is the lower of the intercepts at -40 and -30 dBm per tone
(Section 6.2 and the two-tone bench). With PD on the two levels differ by
up to 2.7 dB in this run, so a figure holds at those levels only.

The specification sets IIP3 and the PD lift on the schematic. On the
schematic of the same circuit (``signoff sim signoff/lna.toml twotone
--schematic`` at the eleven corners and ``pdlift --schematic`` at tt, on
the circuit of commit 9b5dd5c), IIP3 with PD on misses at
ff_high_1v98_cold (-6.21 dBm) and ss_high_1v98_cold (-6.80 dBm) and holds
at the other nine corners, and the PD lift at tt is 2.55 dB, which misses
the specification's 6 dB.

.. include:: results.rst

4.2 Curves
----------

The plots below, PD on unless they say otherwise, are written by
``doc/plots.py`` (``make plots``) from ``signoff sim signoff/lna.toml
sparam noise pdlift --corner CORNERS --samples 0 --out build/plots`` at the
ten corners, extracted core. They show the first drawing of the core, before
the redraw of the design notes, Section 12, and were not made again for the
redrawn core; the tables of Section 4.1 hold the redrawn core's figures. The
gain from the source EMF and S11 over frequency are shown first.

.. image:: gain_s11.png
   :width: 80%

The noise figure over frequency with PD on is shown next.

.. image:: nf.png
   :width: 80%

IIP3 with PD on and off at each corner, from the two-tone test at 1.80 and
1.90 GHz, is shown next.

.. image:: iip3.png
   :width: 80%

The output spectrum of the two-tone test at tt, PD on and off, is shown
last.

.. image:: two_tone.png
   :width: 80%

5. Noise and Linearity Budget
=============================

The shares below come from the design notes (Section 6), on the circuit of
that section's runs (schematic, before the core was drawn, PD on for noise
and PD off for IM3). They show where the noise figure and the IM3 are made,
at tt and at the worst corner of each figure. The noise shares are given in
the following table, as parts of F - 1 at 1.8 GHz.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_low_1v62_hot
   * - CS devices M2
     - 0.567
     - 0.748
   * - R1
     - 0.229
     - 0.363
   * - CG device M1
     - 0.103
     - 0.227
   * - R2
     - 0.087
     - 0.152
   * - M3 and M4
     - 0.160
     - 0.364
   * - Gate-bias resistors of M2, M3, M4 and M5
     - 0.059
     - 0.096
   * - Board (Ls loss, input bond wires)
     - 0.030
     - 0.036
   * - PD pair, cascodes and mixer switches
     - 0.023
     - 0.033
   * - F - 1 and NF
     - 1.26, 3.54 dB
     - 2.02, 4.80 dB

The IM3 shares are given in the following table, as the part of the complex
IM3 with PD off that each group makes (magnitude at phase in degrees, lower
IM3 line), at -40 dBm per tone.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ff_high_1v98_cold
   * - IIP3, PD off
     - -5.00 dBm
     - -12.72 dBm
   * - Output stage (M3, M4, mixer switches)
     - 0.97 at -1
     - 0.99 at 0
   * - Sink M4 alone
     - 1.77 at -1
     - 1.75 at +1
   * - Follower M3 alone
     - 0.50 at +144
     - 0.47 at +164
   * - Mixer switches alone
     - 0.67 at -79
     - 0.35 at -87
   * - CS path (M2, cascode, R2)
     - 0.13 at +16
     - 0.07 at -29
   * - CG path (M1, R1)
     - 0.08 at +33
     - 0.00

The output stage makes nearly all of the IM3, and within it the sink M4 makes
more than the whole, partly cancelled by M3 and the mixer switches. The PD
pair's own third-order term reaches 0.86 to 1.23 of the main path's at tt,
within 11 degrees of antiphase, and 1.2 to 1.5 at the ff_high crossings,
where it over-cancels. The CS devices make most of the noise, as the
noise-cancelling topology intends.

6. Behavioural Model
====================

6.1 Equations
-------------

``model/lna_model.sv`` is a real-number SystemVerilog model of the LNA for
the receiver's simulations. Its input ``rf_in`` is the differential EMF of
the balanced 100 ohm source and its output ``rf_out`` the differential
voltage on the mixer pair, so a1 is the gain from the source that Section 4
gives. It runs one sample every STEP_PS (1 ps by default) and computes::

   e = x + n                 n: excess noise, density (F - 1) 4 k T0 Rs
   u = HP(e)                 first-order high-pass at F_HIGHPASS_HZ
   s = ENV(u^2)              first-order low-pass at F_ENVELOPE_HZ (100 MHz)
   b = LP(u)                 the output low-pass, on u
   r = ENV(ENV(D(b)^2 - b^2))
   q = ENV(ENV((b + D(D(b)))^2))
   v = a1 u + a3i u^3 + a3q D(u^3) + m3i u s + m3q D(u s)
         + a5i u^5 + a5q D(u^5)
         + b3i u r + b3q D(u r) + c3i u q + c3q D(u q)
   y = LP(v)                 second-order low-pass at F_POLE_HZ, Q_POLE
   rf_out = y when en is 1, else 0

D(w) = (1 / w0) dw/dt with w0 = 2 pi 1.85 GHz turns a term by 90 degrees in
the band, so a3 = a3i + j a3q, m3 = m3i + j m3q and a5 = a5i + j a5q are
complex there, as the PD-on residual, a small difference of two phasors,
requires. The envelope term m3 is third order with memory: its response at
the tone spacing has opposite phases on the two IM3 lines, which lets the
model split them as the transistors do (3.5 to 6 dB with PD on).

The blocker terms b3 = b3i + j b3q and c3 = c3i + j c3q are the first and
second terms of the cross-modulation in the blocker's frequency f about f0 =
1.85 GHz. r weighs the power of a tone by x = (f / f0)^2 - 1 and q by x^2,
both times the power gain of LP at f; x is -0.71 at 1.0 GHz, +0.68 at 2.4
GHz and within 0.06 of zero for the two tones at 1.80 and 1.90 GHz, so the
blocker terms set how a blocker at 1.0 or 2.4 GHz pulls the wanted tone's
gain and leave the two-tone fit, where x is nearly zero, to the other terms.
They are taken from b, which the output poles band-limit, since D would lift
the model's white noise near the Nyquist frequency by (f / f0)^2 and more,
and their envelopes are filtered twice, since D(b)^2 - b^2 also holds a line
at twice the tone's frequency, which one 100 MHz pole would pass into the
IM3 lines. The filters are bilinear, and D is a backward difference.
``pd_en`` selects the PD-on or PD-off set of a1, a3, m3, a5, b3, c3 and NF;
the poles are shared.

Noise is a seeded Gaussian sequence (``$dist_normal`` from SEED, default 1)
whose variance (F - 1) 4 k T0 Rs / (2 STEP) puts the noise figure NF of the
selected mode on the source's 100 ohm over the model's Nyquist band.
NOISE = 0 turns it off for distortion records.

6.2 Fit
-------

The bench ``model`` of ``signoff/lna.toml`` (``python3 -m
measure.model_bench``) fits the terms at each of the eleven corners from the
transistors that the sign-off supplies (extracted ``lna_core``, schematic
``lna_bias`` and ``lna_decap``), in four ngspice runs:

* ``.ac`` from 0.1 to 10 GHz, both modes: a1 puts the model's gain exactly
  on the transistors' at 1.85 GHz, and the high-pass, pole and Q minimise
  the dB error from 0.3 to 5 GHz (gain_fit_error_db, at most 0.19 dB from
  0.5 to 2.5 GHz at every corner).
* ``.noise`` at 1.80 and 1.85 GHz, both modes: NF is the larger of the two.
* the two-tone test of the twotone bench (1.80 and 1.90 GHz, raised-cosine
  ramp, coherent 10 ns window), PD on at -40, -30, -20 and -10 dBm per tone
  and PD off at -30, -20 and -10 dBm, recording both IM3 lines in amplitude
  and phase against the source tones.
* the desense test of Section 7, both modes: a -70 dBm wanted tone at
  1.80 GHz against a -10 dBm blocker at 1.0 and then 2.4 GHz, recording the
  wanted tone's gain in amplitude and phase. The wanted tone's gain alone
  is the ``.ac`` gain at 1.80 GHz.

The odd terms are fitted in two stages. a3 and m3 are fitted, with a5 = 0,
to both IM3 lines at the one small-signal level (-40 or -30 dBm with PD on,
-30 dBm with PD off) at which the transistors' IIP3 is lowest, so that the
model's small-signal IM3 is never below the transistors' worst. a5 is then
fitted to the levels above it with a3 and m3 held. The design notes (Section
11) record the attempts that led to this fit. The blocker terms come last:
the model, with every other term fitted, runs the desense test in Icarus
(noise off, 1 ps) with the blocker terms at 0 and then with each of b3i,
b3q, c3i and c3q at 1. The wanted tone's output is linear in them, so the
four terms follow from the wanted tone's complex gain under the two
blockers, against its gain alone, in one linear solve, and the model's drop
at -10 dBm equals the transistors' at both blockers. The bench writes the
terms as a macro ``LNA_TERMS`` of parameter overrides, runs the model in
Icarus on the two-tone test, and prints the model's IIP3 against the
transistors'. ``make model-terms`` copies each corner's terms to
``model/terms/CORNER.svh``.

The bench then runs the committed terms of its corner, those that a
receiver testbench includes, on the same two-tone test (PD on at -40 and
-30 dBm per tone, PD off at -30 dBm) and prints their IIP3 error against
the transistors, the worse of the two modes (row model_terms_iip3, at most
the specification's 2 dB). Last, it runs ``model/lna_pins_tb.sv``, which
ties ``en`` and ``pd_en`` where it declares them, with the same terms, and
prints each mode's gain at 1.80 GHz against the gain that the terms set
(row model_static_pins, at most 0.1 dB).

6.3 Terms and Agreement
-----------------------

The committed terms in ``model/terms``, which a receiver testbench
includes, were made by ``make model-terms`` from the extracted core. They
equal the terms that the model bench fitted at each corner in the run of
Section 4.1, which are the model tables of Section 4. In that run the
committed terms' IIP3 agrees with the transistors' within 0.07 dB at every
corner, PD on and off (row model_terms_iip3; specification: 2 dB; worst at
ff_low_1v62_hot, PD off), and with ``en`` and ``pd_en`` tied where they
are declared the model gives its terms' gain within 0.006 dB (row
model_static_pins). Where the transistors miss the specification's -6 dBm,
so does the model (row model_iip3_on), so the receiver's simulations never
see a better LNA than the chip.

The model follows the other IM3 lines less closely. Over every level of the
fit the worst IM3 line is off by 1.1 to 10.4 dB with PD on and 1.5 to
12.2 dB with PD off, at -20 or -10 dBm per tone at every corner but ff_hot.
At -40 and -30 dBm the line and level that do not set the IIP3 are off by
up to 5.7 dB with PD on (ff_low_1v62_hot) and 0.3 dB with PD off, so
records above about -20 dBm per tone are estimates. The blocker terms put
the model's drop under a -10 dBm blocker on the transistors' at both
blockers, both modes and every corner; at other levels the drop rests on
a5 and the blocker terms together, and at tt it agrees with the
transistors' within the figures of Section 7.2.

6.4 Use
-------

A testbench includes the corner's terms and instantiates the model with
them::

   `include "model/terms/tt.svh"
   lna_model #(`LNA_TERMS) lna (.en(en), .pd_en(pd_en),
                                .rf_in(emf), .rf_out(vout));

The model reads ``en`` and ``pd_en`` at every sample, so the pins may be
tied where they are declared or driven from any process. It drives 0
without ``en``. It has no input match: the source is the EMF, and the
model's gain already holds the 100 ohm source and the mixer load. Noise is on by default; a record that compares distortion alone sets
NOISE to 0, and one that needs independent noise sets its own SEED. The
step must stay at 1 ps or below for the two-tone terms (the blocker records
use 4 ps, checked against 1 ps in Section 7). The blocker terms are fitted
at 1.0 and 2.4 GHz and grow with x^2 away from 1.85 GHz, so a blocker
outside that span is extrapolated, the more so the farther it lies.

7. Blocker Records
==================

7.1 Records on the Model
------------------------

The long records run on the behavioural model alone, in Icarus, with the
committed terms of Section 6.3 at tt and at ff_high_1v98_cold, the corner
of the lowest IIP3. ``make blocker-records`` makes them (42 minutes 52
seconds of wall time with RECORD_JOBS=4, beside other runs) and writes one
table for each record and corner, which says the command, the terms and
how the record was made. The records are the following.

* Desensitisation: a -70 dBm wanted tone at 1.80 GHz against one blocker at
  1.0 or 2.4 GHz, from -40 to -10 dBm in 2 dB steps, PD on and off, noise
  on (seed 1). The model runs at a 4 ps step, which moves the drop at
  -10 dBm by at most 0.06 dB against a 1 ps step (2.26 against 2.22 dB at
  1.0 GHz, -1.05 against -1.11 dB at 2.4 GHz; the desense testbench at
  both steps with the committed tt terms, noise off, 4 us window), and the
  4 us window holds the noise in the wanted tone's bin to 0.023 dB rms.
* Two-tone IM3: tones at 1.80 and 1.90 GHz from -50 to -10 dBm per tone in
  2 dB steps, PD on and off, noise off, 1 ps step.
* Spectrum: 1000 QPSK symbols at 20 Msymbol/s, root-raised-cosine with a
  roll-off of 0.35, on a 1.85 GHz carrier at -30 and -15 dBm, PD on, noise
  off, 4 ps step, with the power in the adjacent channels at 30 MHz either
  side.

Records above about -20 dBm per tone rest on a5, which the model fits less
closely than the third order (Section 6.3), and are estimates. The tables,
as the targets wrote them, are given below; they are copied into
``doc/records.rst`` by ``doc/tables.py``.

.. include:: records.rst

7.2 Check Against the Transistors
---------------------------------

``make desense-check`` runs the desensitisation test once on the transistors
at tt, PD on (``signoff sim benches/records.toml desense``, extracted core),
with the blocker at -20, -16 and -10 dBm at 1.0 and 2.4 GHz, and holds the
model's record at tt against it within 1 dB. The model's blocker terms are
fitted at -10 dBm (Section 6.2), so at that level the check repeats the fit,
and the levels of -20 and -16 dBm are the independent check. Its table is
the last of Section 7.1. With the committed terms the model agrees with the
transistors within 1 dB at every level and both blockers: within 0.44 dB
at -16 dBm (0.42 against -0.02 dB at 1.0 GHz), 0.14 dB at -20 dBm and
0.10 dB at -10 dBm.

8. Layout
=========

The core ``lna_core`` is drawn by ``layout/lna_core.py``, one klayout.db
script that reads every size from the block netlists and writes
``build/layout/lna_core.gds`` (``make layout``). The p half is the mirror
image of the n half about the core's axis. The pairs are stacked across
the axis in signal order: M1, R1, the PD pair, the followers, the sinks, Cy,
R2, the cascodes and M2. The two devices of each pair are interleaved in
one row, in two-finger islands with dummies at the row's ends, and each load
resistor pair is drawn as interleaved halves. The followers sit in four
p-wells of one deep n-well, cross-coupled so that the pair is
common-centroid. Cx, Cp and Cn stand beside the rows that they join, and
each signal node is wired over its own rows, with the bottom plates of Cx
and Cy on the gate side. The supplies, bias nets, CG gate, inputs and CS
gates run on trunks beyond the signal area, beside a column of the input,
CG gate and bias capacitors. The core measures 168.2 um by 166.6 um, a
drawn area of 28,010 um^2 (0.028 mm^2).
The bias and decoupling blocks are not drawn and are simulated as
schematics.

``signoff run signoff/lna_core.toml`` checks the drawing: zero DRC errors in
KLayout's and Magic's decks, an LVS match in netgen, the extraction
(capacitance only), and the extracted core's gain at 1.8 GHz at five corners.
The drawing is shown below (``doc/layout.png``, generated by
``layout/plot.py``).

.. image:: layout.png
   :width: 60%

9. Pending Rows
===============

The rows below are not met, and stand in ``signoff/pending`` with their
figures and causes; the design notes record the attempts at each. Every
figure is extracted, from the whole sign-off run of Section 4.1, unless it
says schematic; the schematic figures are from the schematic runs named in
Section 4.1. The rows of the specification are given first.

.. list-table::
   :header-rows: 1
   :widths: 18 14 30 38

   * - Row
     - Limit
     - Figure
     - Cause
   * - gain
     - at least 10 dB
     - 8.83 dB at the crossing ff_low_1v62_hot, 9.77 dB at
       ss_low_1v62_hot; 10.08 dB or more at the five corners
     - low resistors and heat lower the gain of the resistor-loaded stages
   * - noise_figure
     - at most 5 dB
     - 5.07 dB at the crossing ss_low_1v62_hot
     - as gain: the CS gain falls with the resistors
   * - function
     - at least 10 dB
     - 9.49 dB at the crossing ff_low_1v62_hot
     - the gain row at the same crossing
   * - iip3
     - at least -6 dBm
     - fails at the crossings ff_high_1v98_cold (-7.80 dBm; schematic
       -6.21 dBm) and ss_high_1v98_cold (-7.15 dBm; schematic -6.80 dBm);
       holds at the other nine corners, the five of the specification down
       to -5.23 dBm at ss_cold
     - the spread of the main path's gain over the resistor corner limits
       the PD's cancellation; three recorded attempts at the sink, none
       meeting every corner
   * - pd_lift
     - at least 6 dB
     - 2.27 dB at tt; schematic 2.55 dB
     - the two IM3 lines are split by about 25 degrees, which limits the
       residual of the cancellation
   * - model_iip3_on
     - at least -6 dBm
     - -7.80 dBm at ff_high_1v98_cold and -7.17 dBm at
       ss_high_1v98_cold, each within 0.02 dB of the transistors in the
       model bench
     - the model follows the transistors, which miss iip3 at the same
       corners
   * - model_pd_lift (own check)
     - at least 6 dB
     - 1.51 dB at tt (the transistors in the model bench: 2.27 dB)
     - the model follows the transistors, which miss pd_lift; its PD-off
       IIP3 is taken at -30 dBm per tone alone
   * - pd_lift_corners (own goal)
     - at least 3 dB
     - -0.97 dB (ff_hot) to 3.67 dB (ff_cold) at the five corners, -1.60
       to 2.15 dB at the crossings; only ff_cold reaches 3 dB
     - as pd_lift
   * - neutral_loop_stability (own check)
     - at most -6 dB
     - +9.4 dB in common mode at the crossing ff_high_1v98_cold, +6.8 dB
       at ff_cold (differential -5.3 dB), above -6 dB at every corner,
       schematic blocks
     - in common mode the neutralisation capacitors act as Miller
       capacitors across the sinks, and smaller ones break the flatness
       row

The planted faults that the sign-off cannot yet catch, and the project's
other open items, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - fault pd_replica_ratio
     - the clean copy misses pd_lift at tt, so the fault cannot be told
       from it; in the sign-off's patched run the wrong replica takes the
       lift to -1.40 dB and IIP3 with PD on to -3.87 dBm at tt
   * - fault pd_replica_ratio_model
     - the clean copy misses model_pd_lift at tt; in the sign-off's patched
       run the model's lift is -2.16 dB against 1.51 dB
   * - poles
     - the x and y poles sit under the plan's 8 GHz at tt (design notes,
       Section 12); flatness rests on neutralisation peaking
   * - noise_figure_stretch
     - 3.73 dB at tt against the stretch goal of 3.5 dB; it gates nothing
   * - supply_independent_bias
     - the stage currents still follow the supply, and the cascoded bias
       is not built (design notes, Section 13.3); power at tt is 39.10 mW,
       over the 38 mW that would leave 2 mW of margin
   * - model_blocker_terms
     - the blocker terms and the check of Section 7.2 read the wanted
       tone through a rectangular window, into which the blocker's
       settling output leaks (design notes, Section 14.6)
   * - ci_time
     - ``.ci/run`` took 47 minutes 53 seconds on 8 cores, over the 30
       minutes that CI aims at

10. What Was Run and What Was Not
=================================

The runs behind this datasheet, and what they leave out, are the
following.

* The whole sign-off, ``signoff run signoff/lna.toml``, within ``.ci/run``
  on a clean clone of commit 9b5dd5c (SIGNOFF OPEN), runs every row at the
  eleven corners, the twenty mismatch samples of the two-tone test at tt,
  and the three planted faults, each on one bench at tt. It gives Section
  4.1, the committed terms' agreement of Section 6.3 and the figures of
  Section 9. The mismatch samples at the worst corner are run by ``make
  mismatch`` and are in the design notes (Section 8), not in the sign-off;
  they were not run on the redrawn core.
* ``signoff sim signoff/lna.toml twotone --schematic`` at the eleven
  corners and ``pdlift --schematic`` at tt give the schematic figures of
  IIP3 and the PD lift in Sections 4.1 and 9.
* ``signoff run signoff/lna_core.toml`` checks the drawing (Section 8).
  Both sign-off runs are part of ``.ci/run``; its times are in the README.
* ``make model-terms`` runs the model bench at the eleven corners and
  gives the committed terms (Section 6.3), from the extracted core.
* ``make blocker-records`` and ``make desense-check`` give Section 7, on
  the committed terms. The records run on the model alone; only the
  desensitisation at tt, PD on, is held against the transistors, at three
  blocker levels.

What was not run or not met is the following.

* The planted PD-replica fault cannot be told from the clean circuit while
  the pd_lift row misses at tt, so neither of its two entries is caught
  (Section 9).
* The rows of Section 9 miss; each stands in ``signoff/pending`` with its
  figure.
* The bias and decoupling blocks are not drawn, and every run takes them as
  schematics; the loop rows are taken on block schematics.
* The extraction holds capacitance only, with no resistance of the wiring.
* The blocker records of Section 7 and the check against the transistors
  read the wanted tone through a rectangular window, into which the
  blocker's settling output leaks (design notes, Section 14.6), so their
  drops are not the circuit's; the fix is open.
* The stage currents still follow the supply; the cascoded bias is not
  built (design notes, Section 13.3).
* The IP holds no clocked logic, so there is no logic bench and no digital
  flow.
