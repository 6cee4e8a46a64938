# bitwide-lna: Wideband Differential LNA with Post-Distortion, SKY130

A fully differential low-noise amplifier for 0.5 to 2.5 GHz on SKY130
(sky130A). Each side has a common-gate (CG) input device matched to 50 ohm, a
common-source (CS) stage that senses the same input and cancels the CG
channel's noise, and a common-drain (CD) combiner that sums the two paths and
drives the mixer's switch pair. An auxiliary pair in weak inversion senses the
outputs and feeds a third-order current back into the CG drains, which
post-distorts away the main path's IM3. Mirrors from a 100 uA reference bias
every stage. Enable (`en`) and post-distortion on (`pd_en`) are static pins.
The circuits are hand-written SPICE subcircuits simulated in ngspice 45. The
four signal-path blocks form the core, `lna_core`, which is drawn by one
klayout.db script, checked in KLayout and Magic, matched by netgen and
signed off extracted.

## Block Diagram

```
 board                          |  chip (lna_core)
 +vs/2 -50R- Cblk -+- Lbond -+--|- inp -+- M1p CG -- xp -||- M3p CD -+-- outp -> mixer pair, 0.5 pF
                   |         |          |   R1               ^       |
                   Ls       Cpad        |                    |  +- M5p PD <-||- outn (crossed)
                   |         |          +- M2p CS -- yp -||- M4p sink
                  gnd       vss             R2 (cascoded)
 -vs/2  the mirror image for inn, xn, yn, outn
 lna_bias: ibias, en, pd_en -> vbcg (M1), vbcs (M2), vbcd (M4), vbpd (M5)
 lna_decap: damped supply decoupling between vdd and vss
```

| Block | File | Content |
|---|---|---|
| `lna_cg` | `circuit/lna_cg.spice` | CG pair M1, R1 loads, gate decoupling |
| `lna_cs` | `circuit/lna_cs.spice` | cascoded CS pair M2, AC-coupled gates, R2 loads |
| `lna_cd` | `circuit/lna_cd.spice` | followers M3 (AC-coupled from x), sinks M4 (AC-coupled from y), neutralisation |
| `lna_pd` | `circuit/lna_pd.spice` | PD pair M5, drains crossed, phase-lead network at the gates |
| `lna_decap` | `circuit/lna_decap.spice` | damped MIM decoupling |
| `lna_bias` | `circuit/lna_bias.spice` | reference, unit-finger replicas, PTAT law of the PD current, enables |
| `lna_core`, `lna` | `circuit/lna_core.spice`, `circuit/lna.spice` | assemblies |
| layout of `lna_core` | `layout/lna_core.py` | one klayout.db script; writes `build/layout/lna_core.gds` |

## Results

The table below gives the figures of the sign-off run `signoff run
signoff/lna.toml` within a clean-clone run of `.ci/run` on commit 9b5dd5c
(SIGNOFF OPEN; later commits change documents and the pending reasons
only). The core `lna_core` is drawn and extracted (capacitance only); the
bias and decoupling blocks are schematics. Every figure in the third column is extracted. The sign-off
prints "on the schematic" beside every row, because `lna_bias` and
`lna_decap` are simulated from their netlists. The rows hold at eleven
corners: the five of the specification and six crossings of its ranges
where a row was missed (design notes, Section 5). Where a row holds at
several corners, the worst is given. Each IIP3 figure is the lower of the
intercepts at -40 and -30 dBm per tone.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| gain from EMF, least 0.5 to 2.5 GHz | at least 10 dB | 8.83 dB (10.08 dB at the five corners) | ff_low_1v62_hot | extracted | missed, pending |
| gain flatness | at most 1.5 dB | 1.46 dB | ss_hot | extracted | met |
| S11, greatest | at most -7 dB | -9.97 dB | ff_cold | extracted | met |
| NF at 1.8 GHz | at most 5 dB | 5.07 dB | ss_low_1v62_hot | extracted | missed, pending |
| Rollett K, least 0.1 to 10 GHz | above 1 | 5.65 | ff_high_1v98_cold | extracted | met |
| abs(Delta), greatest | below 1 | 0.60 | ss_hot | extracted | met |
| IIP3, PD on | at least -6 dBm | -7.80 dBm, and -7.15 dBm at ss_high_1v98_cold (-5.23 dBm at the five corners) | ff_high_1v98_cold | extracted | missed, pending |
| IIP3, PD on, 20 mismatch samples at tt | at least -6 dBm | -0.87 dBm | tt sample 7 | extracted | met |
| IIP3 lift from PD | at least 6 dB | 2.27 dB | tt | extracted | missed, pending |
| supply power | at most 40 mW | 39.10 mW | tt | extracted | met |
| function after power-up, tt | at least 10 dB | 12.38 dB | tt | extracted | met |
| function after power-up | at least 10 dB | 9.49 dB | ff_low_1v62_hot | extracted | missed, pending |
| PD loop gain, largest | at most -6 dB | -18.9 dB | ff_high_1v98_cold | schematic blocks | met |
| model IIP3 error, PD on | at most 2 dB | 0.04 dB | ss_low_1v62_hot | model against extracted | met |
| NF, stretch | at most 3.5 dB | 3.73 dB | tt | extracted | missed (stretch) |
| input P1dB, stretch | at least -14 dBm | -8.04 dBm | tt | extracted | met (stretch) |

The project's own rows are given in the following table, from the same run.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| largest spur, function bench | at most -40 dBc | -43.7 dBc | ss_hot | met |
| PD bias after power-up | at most 5 mV | 0.41 mV | ff_high_1v98_cold | met |
| largest bias node, en low | at most 10 mV | 1.2 mV | ff_hot | met |
| PD current, pd_en low (from its replica) | at most 0.1 uA | 2.6e-8 uA | ff_low_1v62_hot | met |
| PD lift, every corner | at least 3 dB | -1.60 dB | ff_high_1v62_hot | missed, pending |
| neutralisation loop gain, largest | at most -6 dB | +9.4 dB (common mode) | ff_high_1v98_cold | missed, pending |
| model IIP3, PD on | at least -6 dBm | -7.80 dBm (the transistors: -7.80 dBm) | ff_high_1v98_cold | missed, pending |
| model PD lift at tt | at least 6 dB | 1.51 dB (the transistors: 2.27 dB) | tt | missed, pending |
| committed model terms, IIP3 error, worse of PD on and off | at most 2 dB | 0.07 dB | ff_low_1v62_hot | met |
| model gain, en and pd_en tied where declared, error | at most 0.1 dB | 0.006 dB | ff_high_1v98_cold | met |
| on-chip supply impedance | at most 20 ohm | 13.8 ohm | ff_cold | met |

The loop bench builds the LNA from the block schematics, because its probes
must sit in wires between blocks that the extracted core joins, so both loop
rows are schematic figures.

The specification sets IIP3 and the PD lift on the schematic. On the
schematic of the same circuit (`signoff sim signoff/lna.toml twotone
--schematic` at the eleven corners and `pdlift --schematic` at tt, on the
circuit of commit 9b5dd5c), IIP3 with PD on misses at ff_high_1v98_cold
(-6.21 dBm) and ss_high_1v98_cold (-6.80 dBm) and holds at the other nine
corners, and the lift at tt is 2.55 dB, which misses.

Rows that stand in `signoff/pending`, with their figures and reasons, are the
misses above, the model's own IIP3 and PD-lift rows where the transistors
miss, the two entries of the PD-replica fault (which the sign-off cannot
tell from a clean copy while the pd_lift row misses), the pole targets of
the plan, the supply-independent bias, which is not built yet, the
model's blocker terms, which fit a leakage of the rectangular window in
their records, and the CI time. The design failures, the attempts at each
missed row, the crossing runs, the per-block noise and IM3 budgets, the
model's fit, the mismatch run at the worst corner and the run time of the
sign-off are in `doc/design_notes.rst`, and the reviews in
`doc/design_review.rst`.

## Layout

The core is drawn by `layout/lna_core.py`, one klayout.db script that reads
every size from the block netlists and writes `build/layout/lna_core.gds`
(`make layout`). The pairs are stacked across the axis in signal order,
each signal node is wired over its own rows, and Cx and Cy have their
bottom plates on the gate side. It measures 168.2 um by 166.6 um, with a
drawn area of 28,010 um^2 (0.028 mm^2). `signoff run signoff/lna_core.toml`
checks it: zero DRC errors in KLayout's and Magic's decks, an LVS match in
netgen, the extraction, and the core's gain at 1.8 GHz at five corners
(10.63 dB or more, least at ff_hot). The planted crossed-wire fault in the
layout script is caught by LVS. `layout/node_capacitance.py` sums the
extracted C lines per node. `doc/layout.png` (generated by `layout/plot.py`)
shows the drawing.

![Drawn core](doc/layout.png)

## Behavioural Model

`model/lna_model.sv` is a real-number SystemVerilog model for the receiver's
simulations: gain, a first-order high-pass and a second-order low-pass,
complex third-order terms (in phase, in quadrature and through a 100 MHz
envelope), a complex fifth-order term, two complex blocker terms that
follow the blocker's frequency, and seeded input noise from the noise
figure, for each PD mode. The bench `model` of `signoff/lna.toml` fits its
terms from the transistors at every corner (`.ac`, `.noise`, a two-tone
sweep that records phase, and a wanted tone under a -10 dBm blocker at 1.0
and 2.4 GHz), runs the model in Icarus on the two-tone test and prints its
IIP3 against the transistors'. The committed terms of each corner, which a
receiver testbench includes, are in `model/terms/`, made by `make
model-terms` from the extracted core. The bench also runs them on the same
two-tone test, PD on and off, and in a testbench that ties `en` and
`pd_en` where they are declared. In the run of the results above their
IIP3 agrees with the transistors' within 0.07 dB at every corner (row
model_terms_iip3; the specification asks 2 dB), and the tied pins give
the terms' gain within 0.006 dB (row model_static_pins). The equations,
the fit, the terms by corner and the blocker records are in
`doc/datasheet.rst`.

## Datasheet

`doc/datasheet.rst` gives the design, pins and modes, operating conditions,
the results at every corner with the source of each figure, the noise and
linearity budget, the model and its terms, the blocker records, the layout
and the rows still pending. Its result tables (`doc/results.rst`, from an
extracted sign-off run) and blocker records (`doc/records.rst`, from the
model's records and one transistor run) are generated by `doc/tables.py`,
and its plots (`doc/gain_s11.png`, `doc/nf.png`, `doc/iip3.png`,
`doc/two_tone.png`) by `doc/plots.py` from extracted runs.

## Commands

```
make         # Python environment, layout, every bench at tt, results table
make test    # measurement tests, then signoff run on each configuration
```

`make` fails on a row that no bench measured. `make mismatch` runs twenty
fixed-seed mismatch samples of the two-tone test at the worst corner
(ss_cold), `make crossings` runs the shortest benches at the four crossings
that are not corners of the configuration, `make plots` renews the four
plots of the datasheet at the corners of the configuration, and `make
tables` writes the datasheet's result tables (`doc/results.rst`) from the
last whole sign-off run. `make model-terms` runs the model bench at the
eleven corners and copies each corner's terms to `model/terms/`. `make
blocker-records` runs the long blocker records on the model at tt and
ff_high_1v98_cold (43 minutes with RECORD_JOBS=4, beside other runs), and
`make desense-check` holds the model's desensitisation against one
transistor run; their results are in the datasheet, Section 7.

`.ci/run` installs what the project uses (apt, and pip through make),
runs `make test` and prints `signoff/pending`. On a clean clone of commit
9b5dd5c with an empty HOME and the machine's 8 cores to itself it exited 0
in 47 minutes 53 seconds: 192 tests passed, `signoff/lna.toml` SIGNOFF
OPEN (rows 1895 s, planted faults 768 s), `signoff/lna_core.toml` SIGNOFF
PASS. That is over the 30 minutes that CI aims at (pending item ci_time):
the model bench alone took 147 CPU minutes at the eleven corners, and its
blocker records cannot be shortened until their window is mended (design
notes, Section 14). No run held to two cores was made on this commit; on
commit 9c9fece, with ten corners, one took 94 minutes 13 seconds.

The IP has no clocked logic: `en` and `pd_en` are static CMOS inside
`lna_bias`, so there is no logic bench and no digital flow.

## Sign-off

`signoff` is a tool the project needs; it is installed on the machine, not in
this repository, and it judges what the project builds. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in `signoff/pending`.
