.. ---------------------------------------------------------------------------
.. notes_layout.rst    Bandwidth of the drawn core, for the design notes
.. ---------------------------------------------------------------------------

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
