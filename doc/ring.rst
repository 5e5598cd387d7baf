=====================================
ltg_ring Differential Ring Oscillator
=====================================

1. Design
=========

``ltg_ring`` is the ring oscillator of the temperature core. It is a ring of N ``ltg_dcell`` stages, N = 15 by default, built by one Tcl loop as the dissertation "Next Generation Analog-to-Digital Conversion Using Time-based Encoding and Digital Synthesis Techniques" builds its ring with a generate loop (Section 4.3.2, Figure 4.10). The loop in ``cells/ltg_ring/ltg_ring.tcl`` places each stage in Magic and writes its line of the schematic, so that the layout and ``cells/ltg_ring/ltg_ring.spice`` come from the same nets. The placement, the nets and the wiring are planned in ``lib/ring_plan.tcl``. A second size, ``ltg_ring7`` (N = 7), is built from the same generator by ``cells/ltg_ring7/ltg_ring7.tcl``.

Each stage is non-inverting from (INP, INN) to (OUTP, OUTN), so stage k drives Pk into the INP of stage k + 1 and Nk into its INN, and the wrap-around from stage N to stage 1 is crossed (PN to INN, NN to INP). That crossing is the one inversion of the loop.

The stages stand in one row of ``unithd`` rows, folded back on itself. Stages 1 to (N + 1)/2 take the even positions from left to right, and the rest come back on the odd positions, mirrored. Every connection then spans two stage widths and runs in the same sense through its stages, except the connection at the fold and the wrap-around, which span one. The rails and the EN, VBN, ENB and VBP buses of the stages abut, and the ring labels them over the full width.

The feedback wiring is drawn so that every stage drives the same metal:

* Each connection lands on its net's own met2 in the driving and the driven stage through a via2, climbs by a met3 jog to a met4 run, and the four runs (each chain with its two polarities) have heights of their own.
* Every jog is padded to the same met3 length (2.38 um), and every run to the same met4 length (46.46 um). The connection at the fold and the wrap-around are padded by a fold onto the outer heights.
* VSS shield lines on met4 run between and outside the four runs and are strapped to the VSS rail in every stage, so that no run lies beside a run of another phase.

A first layout without shields ran the connections on met3, with the two polarities of the upper chain on neighbouring tracks and the runs of the two chains side by side. Its extracted ring placed the stages' rising edges up to 0.61 of a phase step from their even places at tt, 27 C and 2 uA (the layout of commit 60b35d3 with the bench of commit c238b66, ``signoff sim signoff/lovtherm.toml ring --corner tt``). Each connection coupled to a connection of the other chain whose phase changes along the ring, and the two chains coupled their own polarities unequally. With the shields the worst departure is 0.18 step (Section 5).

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

The ring bench (``benches/ring.tcl``) is a command bench of ``signoff``. It runs the extracted ``ltg_ring`` at every corner and at -40, 27 and 125 C, once each, with the starving current set by an ideal source into a diode pair of the stage's starving sizes. At each of 1, 2 and 4 uA it starts a transient with every node of the ring and of the bias at 0 V and the supplies on. It measures the frequency over the period after the second rise of stage 1, the mean VDDA current of the ring over that period (the bias diodes run from their own supply), the number of wavefronts running round the ring, and the largest departure of a stage's rising edge from its place among the 2N even phases. A ring that does not oscillate prints a frequency of 0 and 0 wavefronts.

Own rows in ``signoff/lovtherm.toml`` hold the ring to oscillating at every point (``ring_oscillates_1ua`` to ``_4ua``, at least half the tt frequency) and to one wavefront (``ring_fundamental_1ua`` to ``_4ua``). Own rows ``ring_phase_spacing_1ua`` to ``_4ua`` hold the phase spacing of Section 5. Every row is met in the ``.ci/run`` of commit 593efa0. The frequency and ring current are given below (run ``taskset -c 0,1 signoff run signoff/lovtherm.toml``, commit c238b66, and the same figures to the last digit in that ``.ci/run``).

====== ====== ========== ======== ========== ======== ========== ========
Corner Temp   f at 1 uA  I ring   f at 2 uA  I ring   f at 4 uA  I ring
(C)           (MHz)      (uA)     (MHz)      (uA)     (MHz)      (uA)
====== ====== ========== ======== ========== ======== ========== ========
tt     -40    0.870      4.86     1.815      9.14     3.483      16.79
tt     27     0.984      5.32     1.971      9.95     3.662      17.89
tt     125    1.159      6.20     2.184      11.20    3.960      19.76
ss     -40    0.842      4.51     1.721      8.44     3.234      15.31
ss     27     0.937      4.93     1.838      9.09     3.388      16.29
ss     125    1.077      5.63     2.018      10.16    3.638      17.89
ff     -40    0.905      5.19     1.918      9.93     3.715      18.26
ff     27     1.042      5.76     2.111      10.87    3.962      19.65
ff     125    1.258      6.91     2.382      12.45    4.325      21.91
sf     -40    0.891      5.16     1.899      9.86     3.701      18.00
sf     27     1.023      5.75     2.126      10.88    3.978      19.46
sf     125    1.248      6.98     2.399      12.51    4.291      21.51
fs     -40    0.873      4.60     1.764      8.72     3.311      16.04
fs     27     0.978      5.08     1.887      9.45     3.490      17.16
fs     125    1.126      5.89     2.089      10.70     3.794      19.09
====== ====== ========== ======== ========== ======== ========== ========

At constant starving current the extracted ring runs 12 to 33% faster at 125 C than at -40 C, and the schematic ring shows the same sense (Section 6). The frequency goes as about I^0.95 at tt and 27 C between 1 and 4 uA.

4. Start-Up
===========

Each of the 45 points of Section 3 is a start from all nodes at 0 V, at every corner and at -40, 27 and 125 C. At every point one wavefront runs round the ring, and stage 1's second rise comes 0.88 to 1.01 periods after the start, so the ring leaves 0 V in its fundamental within its first period. No point needed the bench's second, longer transient. The case stays in the bench, so every sign-off run repeats it.

The balanced schematic does not leave 0 V in simulation. Started from 0 V, the schematic ring's outputs stay equal within numerical noise, and the bench reads 2 to 17 wavefronts from noise crossings (``signoff sim signoff/lovtherm.toml ring --corner tt --schematic --at temp=-40,27,125``, commit 0fce5ea), which fails the wavefront rows. The extracted ring is not balanced, because its parasitics differ between the two outputs, and it starts. In silicon, noise breaks the balance in the same way. The schematic comparison of Section 6 therefore starts from a differential kick.

The three-wavefront start of design review DR-20 and the ring's power-down state are not covered by this bench. They follow with the stage's power-down devices.

5. Phase Spacing
================

A sampler reads the ring's phase to 1/(2N) of a period, so the rising edges of the stages should stand at even steps. The worst departure of a stage's edge from its even place is given below, in phase steps of T/(2N) (run as in Section 3).

======= ======================= =========================
Current Worst departure (step)  Where
======= ======================= =========================
1 uA    0.149                   sf, 27 C
2 uA    0.139                   sf, 125 C
4 uA    0.178                   sf, 125 C
======= ======================= =========================

At sf, 125 C and 4 uA the stages of the upper chain each run about 0.03 step late, and the stages driven by the fold and the wrap-around run 0.04 and 0.09 step early, because the padding of those two connections lies on the outer heights beside one shield instead of two. The departures add up along the upper chain to 0.18 step at stage 7. A departure of 0.18 step moves the phase read at one window edge by 0.18/30 of a period, which in a 90 us window of a 2 MHz ring is about 3e-5 of D, or about 0.01 C.

6. Schematic and Extracted Ring
===============================

The extracted ring runs at 43% of the schematic ring's frequency at the same starving current. The schematic ring below is the same 15-stage ring of the ``ltg_dcell`` schematic with no wiring, started from a differential kick (run ``tclsh benches/ring_schematic.tcl tt``, commit 0fce5ea), and the extracted figures are those of Section 3.

====== ======= ============= ============= ======== ============= =============
Temp   Current f schematic   f extracted   Ratio    I schematic   I extracted
(C)    (uA)    (MHz)         (MHz)                  (uA)          (uA)
====== ======= ============= ============= ======== ============= =============
-40    1       2.217         0.870         0.39     4.92          4.86
-40    2       4.294         1.815         0.42     9.45          9.14
-40    4       8.295         3.483         0.42     18.02         16.79
27     1       2.371         0.984         0.42     5.42          5.32
27     2       4.564         1.971         0.43     10.31         9.95
27     4       8.661         3.662         0.42     19.33         17.89
125    1       2.662         1.159         0.44     6.33          6.20
125    2       5.009         2.184         0.44     11.76         11.20
125    4       9.292         3.960         0.43     21.52         19.76
====== ======= ============= ============= ======== ============= =============

The ring current hardly changes, because a ring draws about 2N C VDDA f and the wiring raises C about as much as it lowers f. The extracted wiring of ``ltg_ring`` is 1,023 fF (figure ``ltg_ring.wiring_fF``), 34 fF for each of its 30 output nodes against about 20 fF of device capacitance. Of it, 699 fF lies inside the 15 stages (47 fF each, figure ``ltg_dcell.wiring_fF``) and 324 fF in the ring's own wiring and shields, at most 11 fF a connection. The stage's own wiring is the larger part of the slowdown.

The hand equation of ``hand/ring.tcl`` (f = I / (2 N C V) with the node capacitance from the device sizes, a swing of one thick-oxide threshold, and the extracted wiring shared by the 2N output nodes) gives 1.63 MHz at tt, 27 C and 2 uA against 1.97 MHz for the extracted ring. The test ``hand ring frequency with wiring against the extracted ring`` reads the extracted figure and the wiring of the sign-off run that ``make test`` has just made, and fails when the two differ by more than a factor of 1.5.

The plan's sensing ring runs at 5 to 10 MHz at 27 C (plan Section 4.1). At the nominal 2.5 uA the extracted ring runs at about 2.4 MHz, so the plan's frequency is missed by a factor of about two. Design review DR-24 gives the consequences and the choices.

7. Supply Current
=================

The ring draws the following VDDA current for each uA of starving current (Section 3), against about 2.9 uA for each uA in the single-ended probe of plan Section 4.3.

=========== ======================= ======================================
Current     tt, 27 C (uA per uA)    Least and greatest over corners and T
=========== ======================= ======================================
1 uA        5.32                    4.51 (ss, -40 C) to 6.98 (sf, 125 C)
2 uA        4.98                    4.22 (ss, -40 C) to 6.26 (sf, 125 C)
4 uA        4.47                    3.83 (ss, -40 C) to 5.48 (ff, 125 C)
=========== ======================= ======================================

Both outputs of every stage swing, so the differential ring draws nearly twice the single-ended figure. At ff, 125 C and 4 uA the ring draws 21.9 uA at 3.3 V. A ring's current goes as C VDDA f, so about 9% more is expected at 3.6 V, and the plan's 25 uA for the sensing ring at ff, 125 C and 3.6 V (plan Section 4.3) would hold up to about 4 uA of starving current. The bench does not run at 3.6 V, and the supply bench of the finished macro takes that point.

8. Layout and Area
==================

Both sizes are three ``unithd`` rows high, and the ring adds no area to its stages, because its wiring runs over them. The plan's line is 150 um2 a stage (plan Section 4.5), and the ring is 40% over it, as its stage is. The figures below come from the sign-off run of Section 3.

=========== ======= ===================== ============= ============ ==============
Cell        Stages  Size (um)             Area (um2)    Plan (um2)   Wiring (fF)
=========== ======= ===================== ============= ============ ==============
ltg_ring    15      386.40 x 8.16         3,153.0       2,250        1,023.4
ltg_ring7   7       180.32 x 8.16         1,471.4       1,050        469.4
=========== ======= ===================== ============= ============ ==============

``make check-layout`` passes on both sizes. ``signoff run signoff/lovtherm.toml`` passes drc, lvs, pex and lef for both, and the committed LEF and schematic of each equal the ones just built. The LEF carries the keep-out as OBS on met5, the one routing layer without pins.

9. Placement
============

``ltg_ring`` is a block of the temperature core, so like its stage it is placed only among cells of this library in the VDDA region (the first placement rule of plan Section 6.2). Its stages keep their n-well 1.04 um inside the top edge, 4.07 um inside the bottom edge, 1.00 um inside the left edge and 1.08 um inside the right edge, as ``ltg_dcell`` does, because both end stages stand unmirrored.

The least gaps at which ``sky130_fd_sc_hd`` tap and inverter cells, in both row orientations, are clean in Magic's full DRC and join none of the ring's nets are given below (run ``make placement-search CELL=ltg_ring``, commit ecddbce, 549 s on two Magic jobs). Each equals the hand figure of ``hand/placement.tcl``, which now reads the n-well of the ring's stages through its subcells.

====== ========= ======================== ====================
Side   Least gap Set by                   Ring's n-well margin
====== ========= ======================== ====================
top    1.15 um   nwell.8                  1.04 um
bottom 0.38 um   met1.2 to the kit's rail 4.07 um
left   1.19 um   nwell.8                  1.00 um
right  1.11 um   nwell.8                  1.08 um
====== ========= ======================== ====================

The gaps are those of ``ltg_dcell``, because the ring's n-well and rails at its edges are its stages'. ``tests/test_placement.tcl`` holds the ring to them (``cells/ltg_ring/ltg_ring.place``). Each side must be clean at its gap, and 0.5 um closer the top and both sides must report the HV-to-LV n-well spacing and the bottom a joined net. ``ltg_ring7`` has no placement test of its own, since its edges are the same stages'.

10. Faults
==========

The delay-cell short (``tests/faults/dcell_output_short.patch``, OUTP and OUTN bridged in met1 in every stage) fails lvs, as before. It must also fail the ring bench through a frequency of 0, and the configuration plants it for that (``dcell_short_ring``, aimed at the one-run row ``ring_oscillates_nominal``). The sign-off command extracts no netlist from the patched ring, because the short joins the ports Pk and Nk, so the bench never runs and the fault counts as no catch. The item stays open in ``signoff/pending`` with a reason that starts with 'tool:'. The own test ``ring bench prints 0 for the extracted ring with every stage output shorted`` stands in. It joins Pk and Nk of the sign-off netlist of ``ltg_ring`` in a wrapper, runs the bench's deck at 4 uA, and must read a frequency of 0 and 0 wavefronts, while the same run without the join must oscillate.

11. Run Time
============

The run times below were measured on two cores of this machine (``taskset -c 0,1``). The ``.ci/run`` of commit 593efa0 ran on a clean clone with an empty HOME while the machine was otherwise idle. The sign-off run of commit c238b66 ran while Magic jobs of the placement search used other cores of the machine, and its figures are the same to the last digit.

============================================== =============== ==========================================
Run                                            Time            Notes
============================================== =============== ==========================================
``.ci/run``, whole                             286 s wall      commit 593efa0, ends in SIGNOFF OPEN and
                                                               ``190 passed, 1 failed``
sum of the sign-off checks' times in that run  198 s           spec 148 s, faults 22 s, drc 13 s,
                                                               lvs 7 s, pex 7 s
ring bench, one run (three currents)           13.9 to 22.8 s  commit 593efa0, one core each, 15 runs
ring bench, all runs                           4.5 core-min    commit 593efa0
ring bench, all runs                           6.1 core-min    commit c238b66, other jobs beside it
``signoff run signoff/lovtherm.toml``          232 s wall      commit c238b66, other jobs beside it
``tclsh tests/run.tcl``                        113 s wall      commit ecddbce, about 50 s in the
                                                               placement test
``make placement-search CELL=ltg_ring``        549 s wall      commit ecddbce, two Magic jobs, outside CI
``tclsh benches/ring_schematic.tcl tt``        97 s            commit 0fce5ea, one core, outside CI
============================================== =============== ==========================================

The ring line of plan Section 7.5 (15 runs, 3 currents x 1 us, 5 core-minutes) becomes 15 runs of 6.6 simulated us each (3.75, 1.9 and 0.94 us at 1, 2 and 4 uA) at reltol 1e-4 with KLU, 4.5 core-minutes on an idle machine (about 2.7 s per simulated us) and 6.1 core-minutes with other jobs beside it. The line holds on an idle machine, with little margin, in a table that already totals 111 to 141 core-minutes against the 100 core-minute target. Two ways shorten the bench if the budget review after the accuracy bench needs it: measuring the three currents in one transient after one start, which saves the second and third settling period, and a looser tolerance once a run shows that it keeps the wavefront count and moves the frequency by less than the rows' margin.
