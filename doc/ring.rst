=====================================
ltg_ring Differential Ring Oscillator
=====================================

1. Design
=========

``ltg_ring`` is the ring oscillator of the temperature core. It is a ring of N ``ltg_dcell`` stages, N = 15 by default, built by one Tcl loop as the dissertation "Next Generation Analog-to-Digital Conversion Using Time-based Encoding and Digital Synthesis Techniques" builds its ring with a generate loop (Section 4.3.2, Figure 4.10). The loop in ``cells/ltg_ring/ltg_ring.tcl`` places each stage in Magic and writes its line of the schematic, so that the layout and ``cells/ltg_ring/ltg_ring.spice`` come from the same nets. The placement, the nets and the wiring are planned in ``lib/ring_plan.tcl``. A second size, ``ltg_ring7`` (N = 7), is built from the same generator by ``cells/ltg_ring7/ltg_ring7.tcl``.

Each stage is non-inverting from (INP, INN) to (OUTP, OUTN), so stage k drives Pk into the INP of stage k + 1 and Nk into its INN, and the wrap-around from stage N to stage 1 is crossed (PN to INN, NN to INP). That crossing is the one inversion of the loop.

In power-down (EN low, ENB high) every stage holds OUTP high and OUTN low (``doc/dcell.rst`` Section 2). Every stage agrees with the stage before it, except stage 1, which sees the crossed outputs of stage N. On release exactly one wavefront therefore starts, at the crossed wrap-around, whatever state the ring was in before power-down (Section 4).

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

The ring bench (``benches/ring.tcl``) is a command bench of ``signoff``. It runs the extracted ``ltg_ring`` at every corner and at -40, 27 and 125 C, once each, with the starving current set by an ideal source into a diode pair of the stage's starving sizes. At each of 1, 2 and 4 uA it starts a transient with every node of the ring and of the bias at 0 V, the supplies on and the ring in power-down, and releases power-down after 50 ns. It measures the frequency over the period after the second rise of stage 1 after the release, the mean VDDA current of the ring over that period (the bias diodes run from their own supply), the number of wavefronts running round the ring, and the largest departure of a stage's rising edge from its place among the 2N even phases. A ring that does not oscillate prints a frequency of 0 and 0 wavefronts. The same run gives the VDDA current in power-down from two operating points, and a second transient releases the ring from power-down after a three-wavefront start (Section 4).

Own rows in ``signoff/lovtherm.toml`` hold the ring to oscillating at every point (``ring_oscillates_1ua`` to ``_4ua``, at least half the first tt frequency) and to one wavefront (``ring_fundamental_1ua`` to ``_4ua``). Own rows ``ring_phase_spacing_1ua`` to ``_4ua`` hold the phase spacing of Section 5, and the rows of Section 4 hold the power-down state, current and release. Every row is met. The frequency and ring current are given below (run ``signoff run signoff/lovtherm.toml``, commit b4f8dfc, on a clone of that commit while the f(I, T) sweep's five workers ran beside it).

====== ====== ========== ======== ========== ======== ========== ========
Corner Temp   f at 1 uA  I ring   f at 2 uA  I ring   f at 4 uA  I ring
(C)           (MHz)      (uA)     (MHz)      (uA)     (MHz)      (uA)
====== ====== ========== ======== ========== ======== ========== ========
tt     -40    0.843      4.85     1.740      9.10     3.309      16.59
tt     27     0.951      5.32     1.883      9.88     3.485      17.70
tt     125    1.113      6.17     2.088      11.12    3.758      19.52
ss     -40    0.814      4.51     1.650      8.39     3.077      15.16
ss     27     0.903      4.91     1.758      9.03     3.219      16.10
ss     125    1.034      5.60     1.926      10.08    3.451      17.67
ff     -40    0.877      5.19     1.846      9.90     3.536      18.08
ff     27     1.009      5.76     2.023      10.81    3.757      19.41
ff     125    1.209      6.88     2.276      12.35    4.107      21.65
sf     -40    0.862      5.16     1.823      9.82     3.524      17.85
sf     27     0.989      5.74     2.028      10.80    3.769      19.22
sf     125    1.199      6.95     2.292      12.40    4.106      21.36
fs     -40    0.846      4.60     1.691      8.67     3.155      15.88
fs     27     0.943      5.06     1.806      9.38     3.318      16.97
fs     125    1.081      5.86     1.995      10.62    3.600      18.86
====== ====== ========== ======== ========== ======== ========== ========

The power-down devices and their matching loads (``doc/dcell.rst`` Section 2) slowed the ring by 3 to 5% against the ring without them (1.883 against 1.971 MHz at tt, 27 C and 2 uA, the latter in the sign-off run of commit b06eaf0), through their drains and the 2.3 um wider stage. At constant starving current the extracted ring runs 12 to 39% faster at 125 C than at -40 C, and the schematic ring shows the same sense (Section 6). The frequency goes as about I^0.94 at tt and 27 C between 1 and 4 uA.

4. Start-Up, Power-Down and Release
===================================

Each of the 45 points of Section 3 is a start from all nodes at 0 V with the supplies on and the ring in power-down, released after 50 ns, at every corner and at -40, 27 and 125 C. At every point one wavefront runs round the ring. The case stays in the bench, so every sign-off run repeats it.

The balanced schematic ring now starts as well. Before the power-down devices, a schematic ring started from 0 V stayed balanced within numerical noise and needed a differential kick (design review DR-27). From the power-down state the crossed wrap-around gives stage 1 the one imbalance, so ``benches/ring_schematic.tcl`` and the f(I, T) sweep start without a kick.

**Release after a three-wavefront start.** A differential ring of odd N can run stably with three wavefronts at about three times its frequency (design review DR-20). The bench's second transient starts the ring enabled from three wavefronts (stages 1 to 5 with OUTP high, 6 to 10 low, 11 to 15 high) at 2 uA, lets it run for 2.5 of its own periods at the guessed frequency, holds power-down for 50 ns, and releases it. It reads every output just before the release, and measures stage 1's frequency before the power-down and, over one period after the first rise, after the release, with the wavefront count of Section 3. Both frequencies are divided by the hand fundamental at 2 uA, 2.03 MHz: ``hand/ring.tcl`` with the cell's own load from its schematic's connections (the power-down device and its matching load included) and the extracted wiring that touches the 30 output nodes, read from the netlist that the bench simulates (design review DR-29). The results are given below (run as in Section 3).

====== ====== =============== ============== ============= =========== =============
Corner Temp   Before power-   Ratio to hand  After release Ratio to    Wavefronts
(C)           down (MHz)                     (MHz)         hand        after release
====== ====== =============== ============== ============= =========== =============
tt     -40    5.222           2.57           1.740         0.858       1
tt     125    6.224           3.07           2.087         1.028       1
ss     -40    4.949           2.44           1.649         0.813       1
ss     125    5.765           2.84           1.924         0.948       1
ff     -40    5.486           2.70           1.848         0.910       1
ff     125    6.738           3.32           2.274         1.121       1
sf     -40    5.454           2.69           1.823         0.898       1
sf     125    6.668           3.29           2.293         1.130       1
fs     -40    5.073           2.50           1.691         0.834       1
fs     125    6.018           2.97           1.996         0.984       1
====== ====== =============== ============== ============= =========== =============

Before power-down every point ran at 2.4 to 3.3 times the hand fundamental and at 2.91 to 3.02 times its own frequency after release, so the three-wavefront mode was running. After release every point ran in its fundamental, within 0.4% of the frequency of Section 3 at 2 uA. The own row ``ring_release_2ua`` holds the ratio after release between 0.5 and 1.5 at every corner at -40 and 125 C (a ring left in three wavefronts reads near 3, a stalled one 0), and ``ring_release_fundamental`` holds one wavefront. The runs at 27 C give 0.87 to 1.00 and one wavefront too.

**The power-down state.** Just before the release, after 50 ns of power-down, no output stood more than 0.49 mV from its level (OUTP at VDDA, OUTN at 0 V) at any corner and temperature, 0.26 mV at best. The own row ``ring_powerdown_state`` holds that departure to at most 0.1 V at every corner and at -40, 27 and 125 C.

**Power-down current.** The VDDA current of the ring in power-down, from the operating point with EN low and ENB high and the starving bias still on, is given below at 125 C (run as in Section 3). It is the leakage of the off devices, mainly the main inverters' devices of L = 0.5 um, which see the full supply between an output held at a rail and a virtual rail that the other output holds at the opposite rail.

====== =============== ===============
Corner 3.3 V (nA)      3.6 V (nA)
====== =============== ===============
tt     22.0            26.8
ss     9.7             11.4
ff     52.1            65.8
sf     106.9           116.3
fs     9.1             28.3
====== =============== ===============

At -40 and 27 C it is at most 2.5 nA. The own rows ``ring_powerdown_current`` and ``ring_powerdown_current_high`` hold it to at most 200 nA at 125 C, a fifth of the macro's 1 uA power-down limit for each of its two temperature rings. These figures are the ring's line of the leakage inventory of plan Section 4.3.

5. Phase Spacing
================

A sampler reads the ring's phase to 1/(2N) of a period, so the rising edges of the stages should stand at even steps. The worst departure of a stage's edge from its even place is given below, in phase steps of T/(2N) (run as in Section 3).

======= ======================= =========================
Current Worst departure (step)  Where
======= ======================= =========================
1 uA    0.141                   fs, -40 C
2 uA    0.145                   ss, 27 C
4 uA    0.151                   ff, 27 C
======= ======================= =========================

Before the power-down devices the worst departure was 0.178 step, at sf, 125 C and 4 uA (commit c238b66). There the stages of the upper chain each ran about 0.03 step late, and the stages driven by the fold and the wrap-around ran 0.04 and 0.09 step early, because the padding of those two connections lies on the outer heights beside one shield instead of two. The wiring is unchanged, and the per-stage departures of the changed cell were not broken down again. A departure of 0.15 step moves the phase read at one window edge by 0.15/30 of a period, which in a 90 us window of a 2 MHz ring is about 3e-5 of D, or about 0.01 C.

6. Schematic and Extracted Ring
===============================

The extracted ring runs at 40 to 43% of the schematic ring's frequency at the same starving current. The schematic ring below is the same 15-stage ring of the ``ltg_dcell`` schematic with no wiring, started from the power-down state (run ``tclsh benches/ring_schematic.tcl tt``, commit b4f8dfc), and the extracted figures are those of Section 3.

====== ======= ============= ============= ======== ============= =============
Temp   Current f schematic   f extracted   Ratio    I schematic   I extracted
(C)    (uA)    (MHz)         (MHz)                  (uA)          (uA)
====== ======= ============= ============= ======== ============= =============
-40    1       2.167         0.843         0.39     4.87          4.85
-40    2       4.186         1.740         0.42     9.33          9.10
-40    4       8.024         3.309         0.41     17.71         16.59
27     1       2.314         0.951         0.41     5.36          5.32
27     2       4.432         1.883         0.42     10.16         9.88
27     4       8.344         3.485         0.42     18.95         17.70
125    1       2.596         1.113         0.43     6.27          6.17
125    2       4.858         2.088         0.43     11.58         11.12
125    4       8.949         3.758         0.42     21.08         19.52
====== ======= ============= ============= ======== ============= =============

The ring current hardly changes, because a ring draws about 2N C VDDA f and the wiring raises C about as much as it lowers f. The extracted wiring of ``ltg_ring`` is 1,159 fF (figure ``ltg_ring.wiring_fF``). Of it, 801 fF lies inside the 15 stages (53.4 fF each, figure ``ltg_dcell.wiring_fF``) and 358 fF in the ring's own wiring and shields. The capacitors that touch the 30 output nodes sum to 692 fF (each counted at each output it touches), 23.1 fF a node against about 20.7 fF of device capacitance from the hand equation. The stage's own wiring is the larger part of the slowdown.

The hand equation of ``hand/ring.tcl`` (f = I / (2 N C V) with the node capacitance from the cell's connections, a swing of one thick-oxide threshold, and the extracted wiring of the output nodes shared among them) gives 2.03 MHz at 2 uA against 1.88 MHz for the extracted ring at tt and 27 C, and 1.65 to 2.29 MHz over the corners at -40 and 125 C. The test ``hand ring frequency with wiring against the extracted ring`` reads the extracted figure and the netlist of the sign-off run that ``make test`` has just made, and fails when the two differ by more than a factor of 1.5. Before the repair the hand equation shared the wiring of the whole ring, inner nodes and buses included, among the outputs, and gave 1.63 MHz against 1.97 MHz (design review DR-29).

The plan's sensing ring runs at 5 to 10 MHz at 27 C (plan Section 4.1). At the nominal 2.5 uA the extracted ring runs at about 2.3 MHz (between 1.88 MHz at 2 uA and 3.49 MHz at 4 uA), so the plan's frequency is missed by a factor of about two. Design review DR-24 gives the consequences and the choices.

7. Supply Current
=================

The ring draws the following VDDA current for each uA of starving current (Section 3), against about 2.9 uA for each uA in the single-ended probe of plan Section 4.3.

=========== ======================= ======================================
Current     tt, 27 C (uA per uA)    Least and greatest over corners and T
=========== ======================= ======================================
1 uA        5.32                    4.51 (ss, -40 C) to 6.95 (sf, 125 C)
2 uA        4.94                    4.19 (ss, -40 C) to 6.20 (sf, 125 C)
4 uA        4.43                    3.79 (ss, -40 C) to 5.41 (ff, 125 C)
=========== ======================= ======================================

Both outputs of every stage swing, so the differential ring draws nearly twice the single-ended figure. At ff, 125 C and 4 uA the ring draws 21.7 uA at 3.3 V. A ring's current goes as C VDDA f, so about 9% more is expected at 3.6 V, and the plan's 25 uA for the sensing ring at ff, 125 C and 3.6 V (plan Section 4.3) would hold up to about 4 uA of starving current. The bench does not run the oscillating ring at 3.6 V (only its power-down operating point), and the supply bench of the finished macro takes that point.

8. Layout and Area
==================

Both sizes are three ``unithd`` rows high, and the ring adds no area to its stages, because its wiring runs over them. The plan's line is 150 um2 a stage (plan Section 4.5), and the ring is 53% over it, as its stage is. The power-down devices and their loads widened the stage by 2.30 um (5 sites), from 25.76 to 28.06 um, and the ring by 8.9%. The figures below come from the sign-off run of Section 3.

=========== ======= ===================== ============= ============ ==============
Cell        Stages  Size (um)             Area (um2)    Plan (um2)   Wiring (fF)
=========== ======= ===================== ============= ============ ==============
ltg_ring    15      420.90 x 8.16         3,434.5       2,250        1,159.1
ltg_ring7   7       196.42 x 8.16         1,602.8       1,050        529.0
=========== ======= ===================== ============= ============ ==============

``make check-layout`` passes on both sizes. ``signoff run signoff/lovtherm.toml`` passes drc, lvs, pex and lef for both, and the committed LEF and schematic of each equal the ones just built. The LEF carries the keep-out as OBS on met5, the one routing layer without pins.

9. Placement
============

``ltg_ring`` is a block of the temperature core, so like its stage it is placed only among cells of this library in the VDDA region (the first placement rule of plan Section 6.2). Its stages keep their n-well 1.04 um inside the top edge, 4.07 um inside the bottom edge, 1.00 um inside the left edge and 1.22 um inside the right edge, as ``ltg_dcell`` does, because both end stages stand unmirrored.

The least gaps at which ``sky130_fd_sc_hd`` tap and inverter cells, in both row orientations, are clean in Magic's full DRC and join none of the ring's nets are given below (run ``make placement-search CELL=ltg_ring``, commit b4f8dfc, 568 s on two Magic jobs beside the f(I, T) sweep). The right gap fell from 1.11 to 0.97 um when the power-down devices widened the stage and moved its n-well 0.14 um further from its right edge. Each equals the hand figure of ``hand/placement.tcl``, which now reads the n-well of the ring's stages through its subcells.

====== ========= ======================== ====================
Side   Least gap Set by                   Ring's n-well margin
====== ========= ======================== ====================
top    1.15 um   nwell.8                  1.04 um
bottom 0.38 um   met1.2 to the kit's rail 4.07 um
left   1.19 um   nwell.8                  1.00 um
right  0.97 um   nwell.8                  1.22 um
====== ========= ======================== ====================

The gaps are those of ``ltg_dcell``, because the ring's n-well and rails at its edges are its stages'. ``tests/test_placement.tcl`` holds the ring to them (``cells/ltg_ring/ltg_ring.place``). Each side must be clean at its gap, and 0.5 um closer the top and both sides must report the HV-to-LV n-well spacing and the bottom a joined net. ``ltg_ring7`` has no placement test of its own, since its edges are the same stages'.

10. Faults
==========

The delay-cell short (``tests/faults/dcell_output_short.patch``, OUTP and OUTN bridged in met1 in every stage) fails lvs, as before. It must also fail the ring bench through a frequency of 0, and the configuration plants it for that (``dcell_short_ring``, aimed at the one-run row ``ring_oscillates_nominal``). The sign-off command extracts no netlist from the patched ring, because the short joins the ports Pk and Nk, so the bench never runs and the fault counts as no catch. The item stays open in ``signoff/pending`` with a reason that starts with 'tool:'. The own test ``ring bench prints 0 for the extracted ring with every stage output shorted`` stands in. It joins Pk and Nk of the sign-off netlist of ``ltg_ring`` in a wrapper, runs the bench's deck at 4 uA, and must read a frequency of 0 and 0 wavefronts, while the same run without the join must oscillate.

Two faults guard the power-down state, and both are caught (``signoff run signoff/lovtherm.toml``, commit b4f8dfc):

* ``dcell_no_powerdown`` removes the power-down devices from the cell's schematic and its generator's rows. Every node then floats in power-down, and after release the ring keeps its three wavefronts: ``ring_release_2ua`` reads 2.43 to 4.47 times the hand fundamental at the ten points, with three wavefronts at each.
* ``dcell_latch_on_rails`` puts the latch back on the virtual rails. The stage after the wrap-around then conducts in power-down, and ``ring_powerdown_current`` reads 17.4 to 24.6 uA at 125 C and 3.3 V, and ``ring_powerdown_current_high`` 21.5 to 30.2 uA at 3.6 V (design review DR-28).

11. Run Time
============

The run times below were measured on two cores of this machine (``taskset -c 0,1``) in the ``.ci/run`` of commit 4da2cb1 on a clean clone with an empty HOME, while the machine was otherwise idle, unless the notes say otherwise.

============================================== =============== ==========================================
Run                                            Time            Notes
============================================== =============== ==========================================
``.ci/run``, whole                             678 s wall      ends in SIGNOFF OPEN and
                                                               ``202 passed, 1 failed``
sign-off checks in that run                    about 620 s     spec 222 s, faults 321 s, lvs 33 s,
                                                               pex 33 s, drc 10 s
ring bench, one run                            22.4 to 35.1 s  one core each, 15 runs, three currents
                                                               and the release run
ring bench, all runs                           6.9 core-min    against 4.5 before the release run
fault ``dcell_no_powerdown``                   5.1 core-min    the ten runs of ``ring_release_2ua``
fault ``dcell_latch_on_rails``                 2.3 core-min    the five runs of
                                                               ``ring_powerdown_current``
``make placement-search CELL=ltg_ring``        568 s wall      commit b4f8dfc, two Magic jobs beside
                                                               the f(I, T) sweep, outside CI
``tclsh benches/ring_schematic.tcl tt``        123 s           commit b4f8dfc, one core beside other
                                                               jobs, outside CI
============================================== =============== ==========================================

The ring line of plan Section 7.5 (15 runs, 3 currents x 1 us, 5 core-minutes) becomes 15 runs of about 8.9 simulated us each (3.8, 1.9 and 1.0 us at 1, 2 and 4 uA, each after 50 ns of power-down, and 2.1 us of release run) at reltol 1e-4 with KLU, 6.9 core-minutes, and the two power-down faults add 7.4 core-minutes that the plan's table did not hold. The bench's line is now over its target by 1.9 core-minutes in a table that already totals 111 to 141 core-minutes against the 100 core-minute target. Two ways shorten the bench if the budget review after the accuracy bench needs it: measuring the three currents in one transient after one start, which saves the second and third settling period, and running the release only at -40 and 125 C, where its rows judge it.
