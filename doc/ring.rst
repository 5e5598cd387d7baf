=====================================
ltg_ring Differential Ring Oscillator
=====================================

1. Design
=========

``ltg_ring`` is the ring oscillator of the temperature core. It is a ring of N ``ltg_dcell`` stages, N = 15 by default, built by one Tcl loop as the dissertation "Next Generation Analog-to-Digital Conversion Using Time-based Encoding and Digital Synthesis Techniques" builds its ring with a generate loop (Section 4.3.2, Figure 4.10). The loop in ``cells/ltg_ring/ltg_ring.tcl`` places each stage in Magic and writes its line of the schematic, so that the layout and ``cells/ltg_ring/ltg_ring.spice`` come from the same nets. The placement, the nets and the wiring are planned in ``lib/ring_plan.tcl``. A second size, ``ltg_ring7`` (N = 7), is built from the same generator by ``cells/ltg_ring7/ltg_ring7.tcl``.

Each stage is non-inverting from (INP, INN) to (OUTP, OUTN), so stage k drives Pk into the INP of stage k + 1 and Nk into its INN, and the wrap-around from stage N to stage 1 is crossed (PN to INN, NN to INP). That crossing is the one inversion of the loop.

In power-down (EN low, ENB high) every stage holds OUTP high and OUTN low (``doc/dcell.rst`` Section 2). Every stage agrees with the stage before it, except stage 1, which sees the crossed outputs of stage N. On release exactly one wavefront therefore starts, at the crossed wrap-around, whatever state the ring was in before power-down (Section 4).

The stages stand in one row of ``unithd`` rows, folded back on itself. Stages 1 to (N + 1)/2 take the even positions from left to right, and the rest come back on the odd positions, mirrored. Every connection then spans two stage widths and runs in the same sense through its stages, except the connection at the fold and the wrap-around, which span one.

Each stage is a tile, the second form of ``ltg_dcell`` that the cell's generator draws from the same schematic (``cells/ltg_dcell/ltg_dcell_tile.tcl``). A tile's n-well and its p+ and n+ ring bars reach both of its side edges, so that the stages abut on one VDDA n-well and their bars run as continuous bars along the row. The ring closes both guard rings at its two ends in a closing end four sites (1.84 um) wide, which keeps the 1.0 um keep-out there. The standalone ``ltg_dcell`` keeps its own keep-out and closed rings on every side and is unchanged. The rails and the EN, VBN, ENB and VBP buses of the tiles abut, and the ring labels them over the full width. The tile's VSS rail lies on the bottom p+ bar and its four buses run under the VDDA rail, so that two rings can be stacked mirrored about that bar (Section 14).

The feedback wiring is drawn so that every stage drives the same metal:

* Each connection lands on its net's own met2 in the driving and the driven stage through a via2, climbs by a met3 jog to a met4 run, and the four runs (each chain with its two polarities) have heights of their own.
* Every jog is padded to the same met3 length (2.00 um), and every run to the same met4 length (45.08 um). The connection at the fold and the wrap-around are padded by a fold onto the outer heights.
* VSS shield lines on met4 run between and outside the four runs and are strapped to the VSS rail in every stage, so that no run lies beside a run of another phase. One more shield runs on the VSS rail's centre line, below the lowest pads.

A first layout without shields ran the connections on met3, with the two polarities of the upper chain on neighbouring tracks and the runs of the two chains side by side. Its extracted ring placed the stages' rising edges up to 0.61 of a phase step from their even places at tt, 27 C and 2 uA (the layout of commit 60b35d3 with the bench of commit c238b66, ``signoff sim signoff/lovtherm.toml ring --corner tt``). Each connection coupled to a connection of the other chain whose phase changes along the ring, and the two chains coupled their own polarities unequally. With the shields the worst departure is 0.128 step (Section 5).

2. Pins
=======

The ring's pins are the following. The phase pins are the driving stage's met2 landings, centred on met2 tracks, and the others are met1 lines over the full width, centred on met1 tracks.

============= ========= =============================================
Pin           Direction Function
============= ========= =============================================
P1 to PN      output    positive output of stage k (phase k)
N1 to NN      output    negative output of stage k (phase k + N)
VBN, VBP      input     NMOS and PMOS starving bias of every stage
EN, ENB       input     enable and its complement, 3.3 V level
VDDA          supply    met1 rail along the top edge
VSS           ground    met1 rail along the bottom edge, and the shields
============= ========= =============================================

3. Ring Bench
=============

The ring bench (``benches/ring.tcl``) is a command bench of ``signoff``. It runs the extracted ``ltg_ring`` at every corner and at -40, 27 and 125 C, once each, with the starving current set by an ideal source into a diode pair built from the stage's starving fingers. Each diode has as many fingers of the same W and L as the device it feeds, so the PMOS diode is two fingers of W = 1 um and L = 2 um, and the NMOS diode is one such finger. At each of 1, 2 and 4 uA it starts a transient with every node of the ring and of the bias at 0 V, the supplies on and the ring in power-down, and releases power-down after 50 ns. It measures the frequency over the period after the second rise of stage 1 after the release, the mean VDDA current of the ring over that period (the bias diodes run from their own supply), the number of wavefronts running round the ring, and the largest departure of a stage's rising edge from its place among the 2N even phases. A ring that does not oscillate prints a frequency of 0 and 0 wavefronts. The same run gives the VDDA current in power-down from two operating points, one at 3.3 V and one with VDDA, the bias supply and ENB raised together to 3.6 V, and a second transient releases the ring from power-down after a three-wavefront start (Section 4).

Own rows in ``signoff/lovtherm.toml`` hold the ring to oscillating at every point (``ring_oscillates_1ua`` to ``_4ua``, at least 0.5, 1 and 2 MHz, set at about 60% of the tt figures at 27 C of the ring before its main NMOS was lengthened, and 64 to 72% of the present ones) and to one wavefront (``ring_fundamental_1ua`` to ``_4ua``). Own rows ``ring_phase_spacing_1ua`` to ``_4ua`` hold the phase spacing of Section 5, and the rows of Section 4 hold the power-down state, current and release. Every row is met at every corner and temperature. The frequency and ring current are given below (run ``signoff run signoff/lovtherm.toml``, commit ebea52d, whose stage has its main NMOS and NMOS enable switch at L = 0.8 um).

====== ====== ========== ======== ========== ======== ========== ========
Corner Temp   f at 1 uA  I ring   f at 2 uA  I ring   f at 4 uA  I ring
(C)           (MHz)      (uA)     (MHz)      (uA)     (MHz)      (uA)
====== ====== ========== ======== ========== ======== ========== ========
tt     -40    0.721      3.89     1.397      7.45     2.664      14.05
tt     27     0.775      4.27     1.483      8.07     2.799      15.03
tt     125    0.873      4.96     1.640      9.18     3.034      16.70
ss     -40    0.691      3.67     1.343      7.05     2.569      13.34
ss     27     0.741      4.02     1.422      7.62     2.680      14.18
ss     125    0.829      4.64     1.561      8.60     2.895      15.69
ff     -40    0.755      4.12     1.458      7.89     2.777      14.87
ff     27     0.814      4.54     1.553      8.58     2.926      15.97
ff     125    0.924      5.34     1.729      9.85     3.191      17.86
sf     -40    0.769      4.06     1.478      7.73     2.804      14.51
sf     27     0.821      4.44     1.561      8.34     2.920      15.41
sf     125    0.916      5.12     1.713      9.43     3.141      17.02
fs     -40    0.675      3.80     1.317      7.29     2.543      13.84
fs     27     0.738      4.24     1.420      8.01     2.704      14.95
fs     125    0.852      5.05     1.608      9.31     2.997      16.91
====== ====== ========== ======== ========== ======== ========== ========

The stage's main NMOS (XMN1, XMN2) and NMOS enable switch (XMNE) were lengthened from L = 0.5 to 0.8 um to cut the ring's power-down current (Section 4, design review DR-36 and the plan's finding R5-8). Against the sign-off run of commit f8b568b, the stage before that repair, the ring runs 14.4% slower at tt, 27 C and 2 uA (1.483 against 1.732 MHz), and 12.0 to 18.7% slower over the 45 points, the most at sf and ff at 125 C. Its ring current fell by 8.0% at that point (8.07 against 8.77 uA) and by 4.3 to 16.5% over the 45 points, less than the frequency, so the charge that the ring moves in each period rose by 2.7 to 10.2%. The longer NMOS gates add to the load of every output, and the hand fundamental of Section 4 fell by about 5% (1.97 against 2.08 MHz). The share of the weaker NMOS drive in the rest was not separated by a run. At constant starving current the extracted ring runs 12 to 26% faster at 125 C than at -40 C, and the schematic ring shows the same sense (Section 6). The frequency goes as about I^0.93 at tt and 27 C between 1 and 4 uA (exponent 0.926, against 0.925 before the repair). Since commit f8b568b the bench runs at reltol 1e-4 (Section 13).

The comparisons that follow were made on the ring before the repair. The ring of tiles ran 2.1 to 3.0% faster than the ring of standalone stages at commit 29c05bf over the 45 points (1.732 against 1.684 MHz at tt, 27 C and 2 uA) and drew 0.2 to 0.8% more current, because its stages stand 3.68 um closer and its feedback runs are 45.08 um long instead of 52.44 um. Until commit 29c05bf the bench's PMOS diode was one finger of W = 2 um, while the stage's starving PMOS is drawn as two fingers of 1 um. Against the sign-off run of commit b4f8dfc, which had that diode, the ring of commit 29c05bf runs 10.6% slower at tt, 27 C and 2 uA (1.684 against 1.883 MHz), and between 13.7% slower and 1.7% faster over the 45 points. In the sign-off runs of commits b4f8dfc and b06eaf0, both with the one-finger diode, the power-down devices and their matching loads (``doc/dcell.rst`` Section 2) slowed the ring by 3 to 5% against the ring without them (1.883 MHz at commit b4f8dfc against 1.971 MHz at commit b06eaf0, at tt, 27 C and 2 uA), through their drains and the 2.3 um wider stage.

4. Start-Up, Power-Down and Release
===================================

Each of the 45 points of Section 3 is a start from all nodes at 0 V with the supplies on and the ring in power-down, released after 50 ns, at every corner and at -40, 27 and 125 C. At every point one wavefront runs round the ring. The case stays in the bench, so every sign-off run repeats it.

The balanced schematic ring now starts as well. Before the power-down devices, a schematic ring started from 0 V stayed balanced within numerical noise and needed a differential kick (design review DR-27). From the power-down state the crossed wrap-around gives stage 1 the one imbalance, so ``benches/ring_schematic.tcl`` and the f(I, T) sweep start without a kick.

**Release after a three-wavefront start.** A differential ring of odd N can run stably with three wavefronts at about three times its frequency (design review DR-20). The bench's second transient starts the ring enabled from three wavefronts (stages 1 to 5 with OUTP high, 6 to 10 low, 11 to 15 high) at 2 uA, lets it run for 2.5 of its own periods at the guessed frequency, holds power-down for 50 ns, and releases it. It reads every output just before the release, and measures stage 1's frequency before the power-down and, over one period after the first rise, after the release, with the wavefront count of Section 3. Both frequencies are divided by the hand fundamental at 2 uA, 1.97 MHz (1.968) at every corner and temperature. It comes from ``hand/ring.tcl`` with the cell's own load from its schematic's connections (the power-down device and its matching load included) and the extracted wiring that touches the 30 output nodes, read from the netlist that the bench simulates (design review DR-29). The results are given below (run as in Section 3).

====== ====== =============== ============== ============= =========== =============
Corner Temp   Before power-   Ratio to hand  After release Ratio to    Wavefronts
(C)           down (MHz)                     (MHz)         hand        after release
====== ====== =============== ============== ============= =========== =============
tt     -40    4.186           2.13           1.398         0.710       1
tt     125    4.933           2.51           1.640         0.833       1
ss     -40    4.019           2.04           1.343         0.682       1
ss     125    4.690           2.38           1.561         0.793       1
ff     -40    4.364           2.22           1.458         0.741       1
ff     125    5.203           2.64           1.729         0.878       1
sf     -40    4.426           2.25           1.478         0.751       1
sf     125    5.143           2.61           1.712         0.870       1
fs     -40    3.944           2.00           1.317         0.669       1
fs     125    4.837           2.46           1.608         0.817       1
====== ====== =============== ============== ============= =========== =============

Before power-down every point ran at 2.00 to 2.64 times the hand fundamental and at 2.99 to 3.01 times its own frequency after release, so the three-wavefront mode was running. After release every point ran in its fundamental, within 0.05% of the frequency of Section 3 at 2 uA. The own row ``ring_release_2ua`` holds the ratio after release between 0.5 and 1.5 at every corner at -40 and 125 C (a ring left in three wavefronts reads about 2 to 3, as before power-down above, and a stalled one 0), and ``ring_release_fundamental`` holds one wavefront. The least ratio, 0.669 at fs and -40 C, stands 0.169 above the row's lower limit. The runs at 27 C give 0.72 to 0.79 and one wavefront too.

**The power-down state.** Just before the release, after 50 ns of power-down, no output stood more than 0.67 mV from its level (OUTP at VDDA, OUTN at 0 V) at any corner and temperature, the most at ss and 125 C, and 0.16 mV at best (run as in Section 3). The own row ``ring_powerdown_state`` holds that departure to at most 0.1 V at every corner and at -40, 27 and 125 C.

**Power-down current.** The VDDA current of the ring in power-down comes from two operating points with EN low, ENB high and the starving bias still on, one at 3.3 V and one with VDDA, the bias supply and ENB raised together to 3.6 V. It is given below at 125 C (run as in Section 3).

====== =============== ===============
Corner 3.3 V (nA)      3.6 V (nA)
====== =============== ===============
tt     4.83            5.08
ss     2.74            2.87
ff     9.55            10.15
sf     14.49           14.95
fs     5.97            6.68
====== =============== ===============

At -40 and 27 C it is at most 0.69 nA at 3.3 V and 0.75 nA at 3.6 V, both at sf and 27 C. It is the leakage of the off devices that stand across the full supply, which are the main inverter devices between an output held at one rail and a virtual rail that the other output holds at the other, and the matching off loads (XMPD, XMND). At sf the NMOS fingers carry nearly all of it, and at fs most of it flows through the three PMOS devices that are still 0.5 um long (XMP1, XMP2 and XMPE, ``doc/leakage.rst`` Section 3). Against the sign-off run of commit f8b568b, whose main NMOS devices and NMOS enable switch were 0.5 um long, the current at 3.3 V fell from 106.9 to 14.5 nA at sf, from 52.1 to 9.6 nA at ff, from 22.0 to 4.8 nA at tt, from 9.7 to 2.7 nA at ss and from 9.1 to 6.0 nA at fs.

Until commit ebea52d the bench raised only VDDA at its 3.6 V point, while ENB and the bias supply stayed at 3.3 V, so the PMOS enable switches stood 0.3 V from their off level (design review DR-44). The 3.6 V figures of the runs before that fix are therefore not comparable at fs, where the earlier ring read 9.1 nA at 3.3 V and 28.3 nA at 3.6 V. On the repaired stage the bench before the fix read 24.86 nA at fs and 19.14 nA at ff (sign-off run of commit 1d1a358), against 6.68 and 10.15 nA after it.

The own rows ``ring_powerdown_current`` and ``ring_powerdown_current_high`` hold the current at 125 C between 0 and 25 nA, where they held at most 200 nA before the repair. The ceiling is 2.5% of the macro's 1 uA power-down limit for each of its two temperature rings, and the largest reading, 14.95 nA at sf and 3.6 V, stands 40% under it. The lower bound of 0 fails a current of the wrong sign, which the ceiling alone let pass (design review DR-45, Section 10). The leakage inventory gives the ring 14.77 nA at sf, 10.01 nA at ff and 6.59 nA at fs at 125 C and 3.6 V in the combined models, 0.986 to 0.988 times the bench's figures at 3.6 V, and 13.36, 14.73 and 14.40 nA in the kit's original models (``doc/leakage.rst``, run ``tclsh hand/leakage.tcl``, commit 7250538). It passes the main NMOS devices and the NMOS enable switch at 0.8 um, and the three PMOS devices at 0.5 um stay as findings in ``signoff/pending`` (design review DR-36).

5. Phase Spacing
================

A sampler reads the ring's phase to 1/(2N) of a period, so the rising edges of the stages should stand at even steps. The worst departure of a stage's edge from its even place is given below, in phase steps of T/(2N) (run as in Section 3).

======= ======================= =========================
Current Worst departure (step)  Where
======= ======================= =========================
1 uA    0.123                   fs, 27 C
2 uA    0.124                   tt, -40 C
4 uA    0.128                   fs, -40 C
======= ======================= =========================

Over the 45 points the worst departure lies between 0.115 and 0.128 step, against up to 0.145 step on the stage before the repair (sf, 125 C and 4 uA, sign-off run of commit f8b568b). At the worst point (fs, -40 C and 4 uA), measured from the edge of stage 1, the edges of the upper chain (stages 2 to 7) fell 0.012 to 0.031 step further behind their even places from one stage to the next, to 0.128 step at stage 7. Stages 8 and 9, on either side of the fold, stood at 0.091 and 0.058 step, and stage 15, which drives the wrap-around, at 0.007 step (stage rises in the bench's log of that run). The end tiles stand beside a closing end where the inner ones stand beside a tile, and the end tile of stage 8 stays within the spread of the inner stages. The stage ring before the tiles gave 0.148 step at worst (ss, 125 C and 4 uA, commit 29c05bf), and before the power-down devices 0.178 step (commit c238b66) with the same pattern, which comes from the padding of the fold and wrap-around connections on the outer heights beside one shield instead of two.

A first tiled layout, whose lowest met4 height lay on the VSS rail's centre line with the fold's padding on it, read 0.220 step at ff, 125 C and 4 uA with the bench at reltol 1e-3, but 0.138 step at reltol 1e-5. That was the bench's tolerance, and the bench now runs at reltol 1e-4 (Section 13). A departure of 0.15 step moves the phase read at one window edge by 0.15/30 of a period, which in a 90 us window of a 2 MHz ring is about 3e-5 of D, or about 0.01 C.

6. Schematic and Extracted Ring
===============================

The figures of this section come from the stage before the repair of Section 3, with its main NMOS at L = 0.5 um, and were not run again. The extracted ring ran at 37 to 39% of the schematic ring's frequency at the same starving current. The schematic ring below is the same 15-stage ring of the ``ltg_dcell`` schematic with no wiring, biased by the same finger diodes and started from the power-down state (run ``tclsh benches/ring_schematic.tcl tt``, commit 29c05bf), and the extracted figures are those of the sign-off run of commit f8b568b.

====== ======= ============= ============= ======== ============= =============
Temp   Current f schematic   f extracted   Ratio    I schematic   I extracted
(C)    (uA)    (MHz)         (MHz)                  (uA)          (uA)
====== ======= ============= ============= ======== ============= =============
-40    1       2.220         0.835         0.38     4.99          4.19
-40    2       4.327         1.615         0.37     9.63          8.02
-40    4       8.105         3.079         0.38     17.95         15.12
27     1       2.413         0.907         0.38     5.56          4.65
27     2       4.526         1.732         0.38     10.38         8.77
27     4       8.451         3.269         0.39     19.26         16.31
125    1       2.712         1.040         0.38     6.54          5.51
125    2       5.032         1.947         0.39     11.99         10.13
125    4       9.115         3.589         0.39     21.54         18.35
====== ======= ============= ============= ======== ============= =============

The extracted ring draws 83 to 85% of the schematic ring's current, so it moves 2.16 to 2.24 times the schematic ring's charge in each period (I/f). A ring draws about 2N C VDDA f, so the wiring raises the switched capacitance by about that factor. The extracted wiring of ``ltg_ring`` is 1,118 fF (figure ``ltg_ring.wiring_fF`` of the sign-off run of commit f8b568b), against 1,159 fF for the ring of standalone stages at commit 29c05bf. The standalone ``ltg_dcell`` holds 53.4 fF of its own (figure ``ltg_dcell.wiring_fF``), and the tile was not extracted alone. The capacitors that touch the 30 output nodes of that run's netlist sum to 660 fF (each counted at each output it touches), 22.0 fF a node against about 20.7 fF of device capacitance from the hand equation, where the ring of standalone stages gave 692 fF. The stage's own wiring is the larger part of the slowdown.

The hand equation of ``hand/ring.tcl`` (f = I / (2 N C V) with the node capacitance from the cell's connections, a swing of one thick-oxide threshold, and the extracted wiring of the output nodes shared among them) gives 2.08 MHz at 2 uA, 1.20 times the 1.732 MHz of the extracted ring at tt and 27 C. Over the corners at -40 and 125 C the extracted ring ran at 1.502 to 2.103 MHz at 2 uA (commit f8b568b). The test ``hand ring frequency with wiring against the extracted ring`` reads the extracted figure and the netlist of the sign-off run that ``make test`` has just made, and fails when the two differ by more than a factor of 1.5. Before its fix for design review DR-29 the hand equation shared the wiring of the whole ring, inner nodes and buses included, among the outputs, and gave 1.63 MHz against 1.97 MHz (design review DR-29).

The plan keeps the lower frequency of the extracted ring (design review DR-24, decided). With the stage's main NMOS at L = 0.8 um, plan Section 4.1 targets 1.7 to 4 MHz for the extracted sensing ring at 27 C, about 1.8 MHz at the nominal 2.5 uA at tt. The bench does not run 2.5 uA. An estimate with the exponent between 2 and 4 uA gives 1.820 MHz at tt (f as I^0.916, from 1.483 and 2.799 MHz in the run of Section 3) and 1.744 to 1.910 MHz over the corners at 27 C, with ss at 1.744 MHz and fs at 1.747 MHz, inside the target at every corner. A resistor-set bias at the ss sheet resistance gives about 13% less current, and the same estimate then gives about 1.53 MHz at ss, which the bias core of build step 3 must take into account. Before the repair the same estimate gave 2.13 MHz at tt and 2.00 to 2.29 MHz over the corners (commit f8b568b), against the plan's earlier target of 2 to 4 MHz.

7. Supply Current
=================

The ring draws the following VDDA current for each uA of starving current (Section 3), against about 2.9 uA for each uA in the single-ended probe of plan Section 4.3.

=========== ======================= ======================================
Current     tt, 27 C (uA per uA)    Least and greatest over corners and T
=========== ======================= ======================================
1 uA        4.27                    3.67 (ss, -40 C) to 5.34 (ff, 125 C)
2 uA        4.04                    3.52 (ss, -40 C) to 4.92 (ff, 125 C)
4 uA        3.76                    3.33 (ss, -40 C) to 4.47 (ff, 125 C)
=========== ======================= ======================================

Both outputs of every stage swing, so the differential ring draws more than the single-ended figure, 1.3 to 1.5 times it at tt and 27 C. The stage before the repair drew 4.38 uA for each uA at tt, 27 C and 2 uA (commit f8b568b). At ff, 125 C and 4 uA the ring draws 17.86 uA at 3.3 V, the most of any point. A ring's current goes as C VDDA f, so about 9% more is expected at 3.6 V. That gives about 19.5 uA at 4 uA of starving current, under the plan's 25 uA for the sensing ring at ff, 125 C and 3.6 V (plan Section 4.3). The bench does not run the oscillating ring at 3.6 V (only its power-down operating point), and the supply bench of the finished macro takes that point.

8. Layout and Area
==================

Both sizes are three ``unithd`` rows high, and the ring adds to its tiles only its two closing ends, because its wiring runs over them. A tile is 24.38 um wide (53 sites) against 28.06 um (61 sites) for the standalone ``ltg_dcell``, because it carries no side keep-out and no side ring segments. The plan's line is 150 um2 a stage (plan Section 4.5), and the ring is 34% over it, 201 um2 a stage with the closing ends, against 53% for the ring of standalone stages. The figures below come from the sign-off run of commit f8b568b, and those before the tiles from commit 29c05bf. The sign-off run of commit ebea52d, after the main NMOS was lengthened, gives the same sizes and areas, because the PMOS row is the wider one, and 1,123.4 fF of wiring for ``ltg_ring`` and 517.0 fF for ``ltg_ring7``.

=========== ======= ===================== ============= ===================== ============= ============ ==============
Cell        Stages  Size before (um)      Area before   Size (um)             Area (um2)    Plan (um2)   Wiring (fF)
                                          (um2)
=========== ======= ===================== ============= ===================== ============= ============ ==============
ltg_ring    15      420.90 x 8.16         3,434.5       369.38 x 8.16         3,014.1       2,250        1,117.9
ltg_ring7   7       196.42 x 8.16         1,602.8       174.34 x 8.16         1,422.6       1,050        514.6
=========== ======= ===================== ============= ===================== ============= ============ ==============

The tile keeps the standalone cell's device rows, and differs from it at its edges. Its devices start 0.15 um inside each side edge, half the diffusion space, and its met2 drops keep 0.07 um. Its n-well is drawn 0.33 um past each side edge, so that a tile alone passes DRC, and the contact strips of its bars stop 0.12 um short of each side edge, so that the cuts of two abutting tiles keep their spacing. The VSS rail lies on the bottom p+ bar, met1 from 1.12 to 1.48 um above the bottom edge with contacts to the bar at most 2.5 um apart and its pin on the met1 track at 1.19 um, and the band below the bar is empty. The four buses run on the four met1 tracks under the VDDA rail (VBP, ENB, EN and VBN from the lowest up), and the VDDA rail is met1 from 7.92 um to the top edge, 0.24 um wide, so that the via pads on the top bus keep the met1 space. VBN and EN reach the NMOS gates by met2 wires across the stage. Where no NMOS lies beside the bottom p+ bar, beyond the NMOS row and in the closing ends, the bar is 0.47 um thick, because Magic widens the HVI of a lone 0.23 um bar to 0.84 um about its centre line and so into the keep-out (design review DR-39). A label on the comment layer marks the block's outline at the empty bottom edge.

``make check-layout`` passes on both sizes. Besides rings, pins, grid, dummies, keep-out and fingers, it holds each pin's LEF direction to the one its schematic gives (a port on drains is an output, one on gates only an input), every point of a ring side that faces its rail within 2.0 um of a strap to that rail, the same rail straps over every stage, the met3 and met4 area of every phase connection within 0.15 um2 of the middle value of all 30 (clean connections differ by at most 0.07 um2), and a via3 wherever a rail's met3 crosses that rail's met4 or a floating piece of met4. For the ring blocks it now accepts a VSS rail that lies on a long bar of its own ring over the ring's whole length in place of a rail at the edge, in a block of tiled instances only, counts the contacts under that rail as its straps, and at an edge that no rail reaches holds the nearest n-well or HVI to less than one row beyond the keep-out (design review TR-3 and TR-4). ``signoff run signoff/lovtherm.toml`` passes drc, lvs, pex and lef for both sizes at commit f8b568b and again at commit ebea52d, and the committed LEF and schematic of each equal the ones just built. The LEF carries the keep-out as OBS on every routing layer without pins.

9. Placement
============

``ltg_ring`` is a block of the temperature core, so like its stage it is placed only among cells of this library in the VDDA region (the first placement rule of plan Section 6.2). Its closing ends keep their n-well 1.00 um inside the left and right edges, and its tiles keep theirs 1.04 um inside the top edge and 4.07 um inside the bottom edge.

The least gaps at which ``sky130_fd_sc_hd`` tap and inverter cells, in both row orientations, are clean in Magic's full DRC and join none of the ring's nets are given below (run ``make placement-search CELL=ltg_ring``, commit f8b568b, 349 s wall on two Magic jobs beside other runs). Each equals the hand figure of ``hand/placement.tcl``. The search ran on the layout before the repair of Section 3 and was not run again.

====== ========= ============================== ====================
Side   Least gap Set by                         Ring's n-well margin
====== ========= ============================== ====================
top    1.15 um   nwell.8                        1.04 um
bottom 0.085 um  the kit inverter's p-well      4.07 um
left   1.19 um   nwell.8                        1.00 um
right  1.19 um   nwell.8                        1.00 um
====== ========= ============================== ====================

The right gap rose from 0.97 to 1.19 um, because the closing end's n-well stands 1.00 um from the block's end, where the last standalone stage's stood 1.22 um. The bottom gap fell from 0.38 um, which the kit's rails set against the ring's VSS rail at the edge. The ring's VSS met1 now starts 1.12 um above its bottom edge, 0.88 um from a kit rail that reaches 0.24 um past its own edge, and Magic's full DRC is clean at 0 um in both orientations. What remains is the kit inverter's p-well, which reaches 0.085 um past its edge. The placement run isolates the ring's outline as a substrate of its own, so a kit p-well inside it joins the kit's VNB to the ring's VSS in the extraction. Both lie on the same p-substrate in silicon, so the join belongs to the run and not to the wiring, and the hand equation takes the kit p-well's reach as a term. ``tests/test_placement.tcl`` holds the ring to these gaps (``cells/ltg_ring/ltg_ring.place``, written by ``lib/placement_search.tcl``). Each side must be clean at its gap, and 0.5 um closer (0 um at the bottom) the top and both sides must report the HV-to-LV n-well spacing and the bottom a joined net. ``ltg_ring7`` has no placement test of its own, since its edges are those of the same tiles and closing ends.

10. Faults
==========

The delay-cell short (``tests/faults/dcell_output_short.patch``, OUTP and OUTN bridged in met1 in every stage) fails lvs, as before, and lvs of ``ltg_dcell`` catches it in the sign-off run of commit 29c05bf. It must also fail the ring bench through a frequency of 0, and the configuration plants it for that (``dcell_short_ring``, aimed at the one-run row ``ring_oscillates_nominal``). The sign-off command extracts no netlist from the patched ring, because the short joins the ports Pk and Nk, so the bench never runs and the fault counts as no catch. The item stays open in ``signoff/pending`` with a reason that starts with 'tool:'. The own test ``ring bench prints 0 for the extracted ring with every stage output shorted`` stands in. It joins Pk and Nk of the sign-off netlist of ``ltg_ring`` in a wrapper, runs the bench's deck at 4 uA, and must read a frequency of 0 and 0 wavefronts, while the same run without the join must oscillate.

In that run (``signoff run signoff/lovtherm.toml``, commit 29c05bf) the fault check catches four of its five faults: ``dcell_output_short``, ``dcell_ring_deleted``, ``dcell_no_powerdown`` and ``dcell_latch_on_rails``. ``dcell_short_ring`` stays open with its 'tool:' reason. The sixth fault, ``dcell_finger_split``, came after that run. It states the delay cell's devices by their total width and splits them in the generator, so that LVS passes and ``make check-layout`` must report the fingers of every stage, and it is caught in the ``.ci/run`` of commit 60bedf7 (``doc/dcell.rst`` Section 8).

Three faults guard the power-down state and its current. Each aims at an own row that holds one run, at the corner and temperature where the fault shows most, while the rows over every corner hold the healthy ring (design review DR-31). The first two are caught in the ``.ci/run`` of commit 7d03ecf, and all three in the sign-off run of commit ebea52d.

* ``dcell_no_powerdown`` removes the power-down devices from the cell's schematic and its generator's rows. Every node then floats in power-down, and after release the ring runs a harmonic. Over the ten points of ``ring_release_2ua`` it read 2.27 to 3.42 times the hand fundamental (sign-off run of commit 7566fc9 with the fault applied), the most at sf and 125 C, so it aims at ``ring_release_sf_hot`` at that point. In the sign-off run of commit ebea52d that row reads 2.61 under the fault and 0.870 for the healthy ring, against its 0.5 to 1.5.
* ``dcell_latch_on_rails`` puts the latch back on the virtual rails (design review DR-28). The stage after the wrap-around then conducts in power-down. Over the five corners at 125 C and 3.3 V it drew 17.4 to 24.6 uA, the most at ff (commit 3e8fa5a, before the repair of Section 3), so it aims at ``ring_powerdown_ff_hot``. That row now holds the current between 0 and 25 nA, and in the sign-off run of commit ebea52d it reads 24,452 nA under the fault and 9.55 nA for the healthy ring.
* ``ring_ipd_sign`` (``tests/faults/ring_ipd_sign.patch``) makes the bench read the power-down current with its sign flipped, so every power-down figure comes out negative (design review DR-45). It aims at the same row, which must fail it through its lower bound of 0. In the sign-off run of commit ebea52d that row read -9.5524 nA under the fault and failed.

The third review's draw left three planted layout faults that every check passed: a met4 pad of the wrap-around connection P15 cut short, one VSS shield strap of the ring left out, and one strap of the delay cell's p+ ring to VSS left out. Each is a patch in ``tests/faults/`` that ``tests/test_layout_survivors.tcl`` applies to a copy, builds and checks, and the layout check now fails each one by name through the rules of Section 8 (design review DR-37). A fourth case, a shield strap that keeps its rail via and met3 column but leaves out its via3 at one shield (``tests/faults/ring_shield_via3_missing.patch``), passed the first three rules and is caught by the via3 rule. The four power-down devices shortened to L = 0.5 um (``tests/faults/dcell_pd_short.patch``) fail the leakage inventory (``doc/leakage.rst``).

Three more planted faults guard the ring block of tiles. ``tile_bar_gap.patch`` cuts a 1.00 um gap in the tile's upper p+ bar, ``ring_end_missing.patch`` leaves out the n+ side bar of the right closing end, and ``ring_outline_low.patch`` gives the block an outline one row lower at its bottom edge. ``tests/test_layout_survivors.tcl`` builds each in a copy, and the layout check fails each by name: every NMOS outside a closed p+ ring, every PMOS outside a closed n+ ring, and the nearest HVI 3.720 um from the bottom edge. The last is caught with no slack, because the HVI sits exactly at the keep-out and one row lower gives exactly the keep-out plus a row. In the sign-off run of commit ebea52d the fault check catches six of its seven faults, and ``dcell_short_ring`` keeps its 'tool:' reason.

11. Run Time
============

The whole ``.ci/run`` and its parts are measured on two cores in ``doc/run_time.rst``, where the ring bench is the unit of the budget. With the stage's main NMOS at 0.8 um (commit a5e8827) the ring bench took 6.26 to 7.39 core-minutes in three runs alone on two cores of a machine on which the same bench of commit 7775459 took 7.06, so the slower ring adds about 4%. In the ``.ci/run`` of commit b185449, on a faster machine, with the bench at reltol 1e-4, the ring bench took 2.30 core-minutes for its 15 runs against the 5 of plan Section 7.5, and the fault stage about 1.0 core-minute. In the ``.ci/run`` of commit 7d03ecf, at reltol 1e-3, the 15 runs took 5.4 to 6.0 s each and 1.44 core-minutes, and before the one-run fault rows (commit 7566fc9) 1.74 core-minutes.

The times of the runs outside CI are given below.

============================================== =============== ==========================================
Run                                            Time            Notes
============================================== =============== ==========================================
``make placement-search CELL=ltg_ring``        349 s wall      commit f8b568b, two Magic jobs beside
                                                               other runs
``tclsh benches/ring_schematic.tcl tt``        about 100 s     commit 29c05bf, one core beside other
                                                               jobs
``tclsh benches/diode_finger.tcl``             18 s            commit a66403a, two runs of one core
``tclsh benches/ring_floor.tcl``               13.4 s          commit 49cf864, one run of one core
                                                               beside other jobs
``tclsh benches/ring_tolerance.tcl``           about 33 s      commit f8b568b, three runs on two
                                                               cores at ff, 125 C (Section 13)
============================================== =============== ==========================================

Two ways shorten the bench further if the budget review after the accuracy bench needs it: measuring the three currents in one transient after one start, which saves the second and third settling period, and running the release only at -40 and 125 C, where its rows judge it.

12. Bias Diode Fingers
======================

A bias diode copies the finger of the device it feeds (design review DR-32), because the kit's models give a finger a current that depends on its width beyond W itself. The effect of a wrong finger was run once on the extracted ring. ``benches/diode_finger.tcl`` runs a sign-off netlist of the extracted ring with the ring bench's bias, with its PMOS diode drawn as the stage's own fingers (two of 1 um by 2 um) and as one finger of their whole width (2 um by 2 um), at reltol 1e-5 with KLU. Each run also gives, from its operating point, the current of a copy of the stage's starving PMOS fingers held at the diode's own voltage, over the bias current. The results at tt, 27 C and 2 uA are given below (run ``tclsh benches/diode_finger.tcl``, commit a66403a, on the sign-off netlist of commit 29c05bf, whose layout is unchanged at a66403a). The figures of this section come from the stage before the repair of Section 3 and were not run again.

============== =============== ================= =============
PMOS diode     Frequency (MHz) Copy current over  VBP (V)
                               bias current
============== =============== ================= =============
two 1 um       1.6853          1.026             2.045
one 2 um       1.8756          1.294             2.003
============== =============== ================= =============

The one-finger diode runs the ring 11.3% faster, as the plan's finding gives. Its lower VBP lets the stage's two 1 um fingers carry 29% more than the bias current. With the stage's own fingers the copy carries 2.6% more, because the NMOS mirror that feeds the PMOS diode stands at a higher drain voltage than its own diode.

The bench compares the change with a hand figure. Each half period charges a node through the starving PMOS, at the copy's share r of the bias current, and discharges one through the starving NMOS at the bias current, so the period goes as 1/r + 1. At this point the hand figure is 1.1139 against 1.1129 simulated. The bench fails when the two excesses over 1 differ in sign or by more than a factor of 1.5, which catches a doubled effect or a swapped sense.

The change is not the same at every current and temperature, which is why a wrong diode finger leaves an error after the two-point trim. The same bench at other points gives the ratios below (run ``tclsh benches/diode_finger.tcl -corner C -temp T -ua I``, commit a66403a).

====== ====== ======= ============ ============ ===========
Corner Temp   Current Copy current Frequency    Hand
       (C)    (uA)    ratio, one   ratio, one   figure
                      2 um finger  over two
====== ====== ======= ============ ============ ===========
tt     -40    1       1.465        1.0354       1.1723
tt     -40    2       1.331        1.1056       1.1292
tt     -40    4       1.221        1.1023       1.0904
tt     27     1       1.395        1.0754       1.1471
tt     27     2       1.294        1.1129       1.1139
tt     27     4       1.201        1.0952       1.0813
tt     125    1       1.316        1.0993       1.1161
tt     125    2       1.244        1.1021       1.0922
tt     125    4       1.170        1.0764       1.0669
sf     -40    1       1.476        0.9816       1.1752
sf     125    4       1.179        1.0845       1.0698
fs     -40    1       1.453        1.1236       1.1692
====== ====== ======= ============ ============ ===========

At 2 and 4 uA the hand figure stays within 0.025 of the simulated ratio. At 1 uA and -40 C it does not hold: the PMOS copy carries 47% more current, but the ring runs only 3.5% faster at tt and 1.8% slower at sf, and the bench reports the disagreement at those points and at tt, 27 C and 1 uA. The cause was not isolated by a run. One candidate is the stage's weak latch, whose sources sit on the starving side of the enable switches, so that a stronger PMOS starving device also strengthens the latch that each transition must overcome. The sensing current spans about 1.65 to 4.5 uA over temperature (0.66 to 1.8 times 2.5 uA), so 1 uA lies below the range that the rings run at. The hand figure is therefore used only at the recorded point, and the points at 1 uA were not studied further.

13. Integration Tolerance
=========================

No row of the ring bench is an accuracy figure. Its rows hold the frequency above about 60% of its tt value, one wavefront, the phase spacing under 0.25 step, the ratio after release between 0.5 and 1.5, the power-down state within 0.1 V and the power-down current between 0 and 25 nA. The bench therefore runs at the loosest tolerance that it shows to be adequate at one point. ``benches/ring_tolerance.tcl`` runs the whole bench on the extracted ring once for each reltol and prints every row figure with its change against reltol 1e-5. The results on the tiled ring at ff and sf, 125 C, where the phase spacing and the release ratio stand closest to their limits, are given below (run ``tclsh benches/ring_tolerance.tcl -corner C -temp 125 -reltols "1e-3 1e-4 1e-5" -netlist NETLIST -jobs 2`` on two cores, commit f8b568b, on the extracted netlist of that commit's sign-off run). A frequency change is relative, the others absolute. These figures come from the stage before the repair of Section 3, when the power-down rows held at most 200 nA, and were not run again.

================== ========= ========= ========= ========= ========= =========
Figure             ff 1e-3   ff 1e-4   ff 1e-5   sf 1e-3   sf 1e-4   sf 1e-5
================== ========= ========= ========= ========= ========= =========
f at 1 uA (MHz)    1.1257    1.1257    1.1255    1.1264    1.1266    1.1258
f at 2 uA (MHz)    2.0987    2.0991    2.1031    2.1032    2.1031    2.1099
f at 4 uA (MHz)    3.8778    3.8615    3.8766    3.8697    3.8580    3.8743
phase, 1 uA        0.1164    0.1158    0.1159    0.1162    0.1156    0.1166
phase, 2 uA        0.1191    0.1200    0.1199    0.1398    0.1395    0.1202
phase, 4 uA        0.1081    0.1268    0.1241    0.1016    0.1450    0.1232
release ratio      1.0098    1.0095    1.0112    1.0121    1.0147    1.0144
state (mV)         1.13      0.44      0.45      0.62      0.61      0.61
power-down (nA)    52.15     52.15     52.15     106.89    106.89    106.89
one run (s)        6.2       7.1       19.2      6.3       7.4       18.3
================== ========= ========= ========= ========= ========= =========

Every point ran one wavefront in all three currents and after release. At tt and 27 C reltol 1e-3 and 1e-4 moved the frequencies by at most 0.09% and the phase spacing by at most 0.010 step against reltol 1e-5 (same command with ``-corner tt -temp 27``). On this layout 1e-3 and 1e-4 stand about equally far from 1e-5, up to 0.022 step in phase and 0.4% in frequency. The spread is of the same size at both tolerances, so the bench's own resolution (one measured period of each current with a 4 ns largest step) may set it rather than the tolerance, which was not isolated by a run. On the first tiled layout, however, reltol 1e-3 read 0.220 step at ff, 125 C and 4 uA against 0.138 step at 1e-5 and 0.155 step at 1e-4 (design review DR-42), so the bench now runs at reltol 1e-4, at 15 to 25% more run time than 1e-3. Every row figure stays at least 32% of its limit away from it at these points (the script's least margin at sf, 125 C and reltol 1e-4 is 0.324 of the limit, the release ratio's). The ring of standalone stages was judged the same way at reltol 1e-2 to 1e-5 (commit 7d03ecf), and its largest change at 1e-3 was 0.011 step.

14. Stacked Pair
================

``ltg_tcore`` will stack its two rings mirrored about one shared VSS bar, with no keep-out between them (plan Section 4.5). The ring's bottom edge is drawn for it. The band from the bottom edge to the p+ bar holds nothing, and every shape of the bar that the second ring meets is centred on the bar's centre line, 1.30 um above the bottom edge: the bar's contacts and li1, the VSS rail, the shield on that line with its via3, and the strap columns, which are pad-wide from the line up to their via2. A ring flipped about that line therefore puts its own shapes on the first ring's, and the pair overlaps by 2.60 um. ``lib/ring_stack.tcl`` reads the offset from a ring's layout and places the pair in Magic, and the ``ltg_tcore`` generator will use it.

``tests/test_ring_stack.tcl`` stacks each size with a flipped copy of itself, runs Magic's full DRC on the pair and the kit's KLayout deck on its GDS, and extracts it to find the nets of one ring that join nets of the other. A pair shifted 0.34 um from its place and a pair whose copy is not flipped must fail. The results are given below (run ``taskset -c 2-7 tclsh tests/run.tcl test_ring_stack.tcl`` on the layout of commit f8b568b, 12 s wall). They come from the layout before the repair of Section 3 and were not run again.

=========== ============================ ============= =============== ==========================
Ring        Arrangement                  Magic errors  KLayout items   Nets joined
=========== ============================ ============= =============== ==========================
ltg_ring    flipped, 2.60 um overlap     0             0               VSS only
ltg_ring    flipped, 2.26 um overlap     1,414         61              VSS only
ltg_ring    not flipped, 2.60 um overlap 3,569         not run         64 nets with 8 nets
ltg_ring7   flipped, 2.60 um overlap     0             0               VSS only
ltg_ring7   flipped, 2.26 um overlap     694           37              VSS only
ltg_ring7   not flipped, 2.60 um overlap 1,681         not run         32 nets with 8 nets
=========== ============================ ============= =============== ==========================

Two rings of 8.16 um take 13.72 um together instead of 16.32 um, which is 960 um2 less for two ``ltg_ring``. The pair is 0.12 um over five rows of 2.72 um, so ``ltg_tcore`` keeps the saving only if it shares the pair's last row with the bias core (design review TR-1). Raising the line to 1.36 um would give five rows, but it moves the NMOS row up by at least 0.11 um against 0.04 um of slack under the top keep-out, so each ring would need a fourth row. The first pair joined the phases of the fold and the wrap-around of the two rings through the met4 padding that lay on the line (design review DR-40), which is why only a VSS shield lies there now.

15. Reference Ring Floor
========================

The reference ring is an ``ltg_ring`` starved by the reference current. It must run at 1.5 MHz or more at every locked corner and temperature. The reference ring's 1.5 MHz floor stands 13% above the conversion's 1.32 MHz end, and that margin is kept for the Monte Carlo spread and VDDA at 3.0 V (plan Section 4.1). The worst point is ss at -40 C. The ring bench feeds the ring from an ideal current, so its ss points carry no resistor effect, while the locked ss corner loads the high sheet resistance of ``res_xhigh_po`` and so lowers both bias currents of the bias core.

``benches/ring_floor.tcl`` reads the ring bench's frequencies at 1, 2 and 4 uA at that point from the last sign-off run's values. Between the two points that bracket 1.5 MHz the frequency is taken as a power of the current, f as I^n with n from that pair, which gives the starving current of the floor (``hand::starving_current``, which flags a current outside the points as extrapolated). The script then runs the extracted ring of the same sign-off run at that current, at the same corner and temperature, with the ring bench's bias diodes, model header and reltol 1e-4, and measures stage 1 over the same period as the bench. It fails when the simulated frequency departs from 1.5 MHz by more than 3%, or when an input is missing or does not parse.

The reference current at 27 C that gives a starving current I_s at temperature T is I_s / (k (1 + a (T - 27))), with the starving current taken equal to the reference current (``hand::reference_current``). The tilt a is the reference current's change per kelvin. The factor k is the nominal sheet resistance of ``res_xhigh_po`` over the corner's own. The kit's parameter files under ``combined/continuous`` give 2,000 ohm/sq nominal and 2,300 ohm/sq at the high corner that ss loads, so k is 1/1.15 = 0.8696 at ss (``hand::resistor_factor``, which reads the file that the corner's header includes).

The starving current of the floor and the check by simulation at ss and -40 C are given below (run ``tclsh benches/ring_floor.tcl``, commit 49cf864, on the netlist and values of the sign-off run of commit ebea52d, whose stage has its main NMOS at L = 0.8 um).

=================================== ====================================
Quantity                            Value
=================================== ====================================
ring bench at 1 uA                  0.69148 MHz
ring bench at 2 uA                  1.34257 MHz
ring bench at 4 uA                  2.56877 MHz
exponent n between 2 and 4 uA       0.936
starving current for 1.5 MHz        2.2515 uA
simulated frequency at that current 1.5022 MHz (+0.15%)
resistor current factor k at ss     0.8696
run time                            13.4 s on one core beside other jobs
=================================== ====================================

The power law lands within 0.15% of the floor, well inside the script's 3%. The reference current at 27 C for each tilt is given below (same run).

================= =====================
Tilt a (per K)    I_ref at 27 C (uA)
================= =====================
0                 2.589
-5e-4             2.505
-6.5e-4           2.481
================= =====================

A negative tilt gives 3.4% (a = -5e-4) or 4.4% (a = -6.5e-4) more current at -40 C than at 27 C, so less current is needed at 27 C. With no tilt the floor needs 2.59 uA, 4% under the plan's estimate of about 2.7 uA. The same procedures on the bench's figures of every other locked corner and temperature, without a simulation, need less reference current than ss at -40 C. The next is ss at 27 C with 2.44 uA. At fs and -40 C the ring needs the most starving current, 2.29 uA, but that corner loads the nominal sheet resistance.
