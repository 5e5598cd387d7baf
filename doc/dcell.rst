=====================================
ltg_dcell Differential Delay Cell
=====================================

1. Design
=========

``ltg_dcell`` is the delay cell of the library's temperature rings. It follows the differential delay cell with weak positive feedback of the dissertation "Next Generation Analog-to-Digital Conversion Using Time-based Encoding and Digital Synthesis Techniques" (Section 4.4, Figure 4.13), built from thick-oxide devices only and starved on both sides. A PMOS starving device (gate VBP) and an NMOS starving device (gate VBN) feed two virtual rails (vtop, vbot) through the enable switches. The two main inverters (INP to OUTN and INN to OUTP) sit on those virtual rails. The weak cross-coupled latch between OUTP and OUTN sits on the starving side of the switches (ptop, nbot), so its strength still scales with the starving current, and in power-down the open switches part it from the main inverters (Section 2). With EN low and ENB high the switches open and the cell stops, and two long devices hold OUTP high and OUTN low.

A stage is non-inverting from (INP, INN) to (OUTP, OUTN), so a ring of any length closes with its wrap-around crossed (last OUTP to first INN, last OUTN to first INP).

The devices are sized as follows (``cells/ltg_dcell/ltg_dcell.spice``). Each device is stated as it is drawn, as m parallel fingers of width W and length L in um, because the kit's models give a finger a current that depends on its width beyond W itself. One 2 um PMOS finger at L = 2 um carries 1.09 uA where two 1 um fingers carry 1.47 uA at the same bias (tt, 1.2 V of gate drive, 1.5 V on the drain), and LVS, which merges parallel devices, cannot tell the two apart (Section 8, and plan Section 4.4 for these figures).

====== ==================== ====== ====== ====== ===========================
Device Role                 W      L      m      Gate, drain and source
====== ==================== ====== ====== ====== ===========================
XMPS   PMOS starving        1      2      2      VBP, ptop from VDDA
XMNS   NMOS starving        1      2      1      VBN, nbot from VSS
XMPE   PMOS enable          1      0.5    2      ENB, vtop from ptop
XMNE   NMOS enable          1      0.8    1      EN, vbot from nbot
XMP1   main inverter        1      0.5    3      INP, OUTN from vtop
XMN1   main inverter        1      0.8    3      INP, OUTN from vbot
XMP2   main inverter        1      0.5    3      INN, OUTP from vtop
XMN2   main inverter        1      0.8    3      INN, OUTP from vbot
XMP3   latch                0.42   2      1      OUTP, OUTN from ptop
XMN3   latch                0.42   2      1      OUTP, OUTN from nbot
XMP4   latch                0.42   2      1      OUTN, OUTP from ptop
XMN4   latch                0.42   2      1      OUTN, OUTP from nbot
XMPC   power-down, OUTP     0.42   0.8    1      EN, OUTP from VDDA
XMNC   power-down, OUTN     0.42   0.8    1      ENB, OUTN from VSS
XMPD   matching off load    0.42   0.8    1      VDDA, OUTN from VDDA
XMND   matching off load    0.42   0.8    1      VSS, OUTP from VSS
====== ==================== ====== ====== ====== ===========================

The inner devices are strong against the starving devices, which keeps f close to proportional to I, and main inverters of equal P and N width keep the exponent of f against I alike at the skewed corners. The starving devices run at a low saturation voltage (W/L of 1 and 0.5 at L = 2 um), which keeps the tilt that each corner needs close to the others (Section 5). They are also the long-channel headers and footers that hold VDDA off in power-down, apart from the power-down devices of Section 2.

2. Power-Down State
===================

In power-down (EN low, ENB high) the enable switches open, and without further devices every node of a ring would float and keep the state that the last window and leakage left. A differential ring of odd N can also run stably with three wavefronts, at three times its frequency (design review DR-20), so a ring released from a floating state may start in that mode. Every stage therefore has a defined power-down state:

* XMPC (PMOS, gate EN) holds OUTP at VDDA and XMNC (NMOS, gate ENB) holds OUTN at VSS. No new pin is needed.
* Each is 0.8 um long, because it is off and leaking while the ring runs at 125 C (plan Section 4.3).
* OUTP and OUTN keep equal loads. XMPD, a PMOS from OUTN to VDDA with its gate at VDDA, and XMND, an NMOS from OUTP to VSS with its gate at VSS, are always off. While the ring runs, each output carries one off PMOS drain with its gate at VDDA and one off NMOS drain with its gate at VSS, of the same size. In the layout each output's drains are one inner contact of the same diffusion in each row: the extracted cell gives OUTP and OUTN the same drain area (1.325 um2) and perimeter (12.98 um). Its wiring is 7.08 fF on OUTP and 7.46 fF on OUTN, because the channel lines of the two outputs differ in length (extraction of ``signoff run signoff/lovtherm.toml``, commit b4f8dfc, summed from its netlist).

Every stage of a ring is then in the same state, OUTP high and OUTN low. A stage passes that state on unchanged, except across the crossed wrap-around, where stage 1 sees the opposite of its own state. On release exactly one wavefront therefore starts, at stage 1.

The latch's sources sit on the starving side of the enable switches for this reason. With the latch on the virtual rails, the stage after the wrap-around, whose inputs oppose its held outputs, conducts in power-down from VDDA through XMPC, OUTP, XMN2 (on, its gate INN high), vbot and XMN3 (on, its gate OUTP high) to OUTN and through XMNC to VSS, and on the PMOS side through XMP4 and XMP1. The planted fault ``dcell_latch_on_rails`` builds the cell that way, and its extracted 15-stage ring draws 17.4 to 24.6 uA from VDDA in power-down at 125 C and 3.3 V over the five corners, and 21.5 to 30.2 uA at 3.6 V, about 20 times the whole macro's 1 uA limit (``signoff run signoff/lovtherm.toml --only faults``, commit 3e8fa5a). With the main NMOS at 0.8 um it still draws 24.5 uA at ff, 125 C and 3.3 V (sign-off run of commit ebea52d). With the latch on ptop and nbot the open switches part the latch from the main inverters, and the extracted ring draws at most 14.5 nA at 3.3 V and 15.0 nA at 3.6 V, at sf and 125 C (``doc/ring.rst`` Section 4, sign-off run of commit ebea52d). The fault must fail the ring bench's power-down current row, and it does (Section 8).

3. Pins
=======

Every pin is on met1, centred on a met1 track of the kit's technology LEF. The bias and enable lines run over the full width, so that they join from cell to cell when stages abut in a row.

======= ========= ============================= =================================
Pin     Direction Position                      Function
======= ========= ============================= =================================
INP     input     y = 3.57 um, x 11.57-14.65 um positive input
INN     input     y = 3.91 um                   negative input
OUTP    output    y = 4.25 um                   positive output
OUTN    output    y = 4.59 um                   negative output
VBN     input     y = 1.19 um, full width       NMOS starving bias
VBP     input     y = 6.97 um, full width       PMOS starving bias
EN      input     y = 0.85 um, full width       enable, 3.3 V level
ENB     input     y = 7.31 um, full width       enable complement, 3.3 V level
VDDA    supply    met1 rail, y 7.82-8.16 um     3.3 V supply
VSS     ground    met1 rail, y 0-0.34 um        ground
======= ========= ============================= =================================

4. Operating Point
==================

The nominal starving current I0 is 2.5 uA at 27 C. A 15-stage ring of the schematic runs at the following frequencies and VDDA currents at I0 and 27 C, with ideal bias currents into diodes of the stage's fingers and the bias branch not counted, each point started from the power-down state. The rows of commit 1d1a358 come from the stage with its main NMOS and NMOS enable switch at 0.8 um (run ``tclsh benches/dcell_sweep.tcl -corners "tt sf" -jobs 2``, commit 1d1a358), and the tt and sf rows of commit 29c05bf from the schematic as drawn before that change (same command). The other corners were not swept again, and their rows come from the schematic that stated devices by their total width (run ``tclsh benches/dcell_sweep.tcl -jobs 5``, commit fc7afb8).

====== ========= =========== ============
Corner Run       Frequency   Ring current
====== ========= =========== ============
tt     1d1a358   4.431 MHz   11.64 uA
sf     1d1a358   4.478 MHz   11.70 uA
tt     29c05bf   5.564 MHz   12.70 uA
sf     29c05bf   5.781 MHz   13.32 uA
tt     fc7afb8   5.432 MHz   12.41 uA
ss     fc7afb8   5.298 MHz   11.75 uA
ff     fc7afb8   5.594 MHz   13.18 uA
sf     fc7afb8   5.617 MHz   13.01 uA
fs     fc7afb8   5.284 MHz   12.04 uA
====== ========= =========== ============

The 0.8 um main NMOS slows the schematic ring by 20% at tt and 23% at sf, more than the 14% of the extracted ring at tt, 27 C and 2 uA (12 to 19% over its 45 points, ``doc/ring.rst`` Section 3), whose wiring adds the same load to both lengths. The schematic as drawn runs 2.4% faster at tt and 2.9% faster at sf than the total-width schematic, because its main inverters and enable PMOS are now modelled as the 1 um fingers that the layout draws. The share of each device in that change was not separated. The power-down devices, their loads and the latch's move to the starving side lowered the frequency by about 3% against the cell without them (5.599 MHz at tt, commit 1a7b11e). The ring draws about 5.1 uA of VDDA current for each uA of starving current at tt, against about 2.9 uA for the single-ended probe of the plan, because both outputs of each stage swing. The largest ring current of the sweep of commit fc7afb8 is 24.9 uA, at ff, 125 C and 1.8 I0.

The hand equation of ``hand/ring.tcl`` (t_d = C V / I with the node capacitance from the cell's connections and a swing of one thick-oxide threshold, f = 1 / (2 N t_d), ring current 2 N C VDDA f) gives 4.29 MHz and 9.33 uA at 2 uA, tt and 27 C, against 4.55 MHz and 10.40 uA from ngspice (the test's printout in ``tclsh tests/run.tcl``, commit a66403a). It counts each device by its whole width, m W. The test ``hand ring frequency and current against ngspice`` fails when either pair differs by more than a factor of 1.5.

5. Linearity and Residual After Trim
====================================

A 15-stage ring of the cell was swept from 0.6 to 1.8 times I0, the span of a PTAT current set by the kit's ``res_xhigh_po`` resistor, and over -40, 0, 27, 50, 100 and 125 C (``doc/dcell_sweep.rst`` gives the method, every table and the sizing attempts). The least and greatest exponent of f against I over temperature and the residual after a two-point trim at 0 and 100 C, with ideal currents, are summarised below, with the runs of Section 4. The ideal sensing current is proportional to absolute temperature. The silicon one is that current over the resistor's R(T) / R(27 C) with the model card's coefficients, and its reference is divided by the same ratio. Each run's tilts are fitted at its own tt row.

====== ========= =============== ========== ============ ============ ============
Corner Run       Exponent,       Constant   tt tilt,     Own tilt,    tt tilt,
                 least, greatest reference  ideal        ideal        silicon
====== ========= =============== ========== ============ ============ ============
tt     1d1a358   0.872, 0.924    3.36 C     0.045 C      0.045 C      0.165 C
sf     1d1a358   0.878, 0.940    3.85 C     0.355 C      0.033 C      0.525 C
tt     29c05bf   0.870, 0.923    3.32 C     0.089 C      0.089 C      0.206 C
sf     29c05bf   0.870, 0.932    3.73 C     0.489 C      0.214 C      0.810 C
tt     fc7afb8   0.888, 0.945    3.27 C     0.100 C      0.100 C      0.216 C
ss     fc7afb8   0.890, 0.945    3.13 C     0.231 C      0.137 C      0.370 C
ff     fc7afb8   0.885, 0.944    3.33 C     0.198 C      0.140 C      0.285 C
sf     fc7afb8   0.893, 0.957    3.44 C     0.428 C      0.260 C      0.772 C
fs     fc7afb8   0.884, 0.937    3.08 C     0.250 C      0.120 C      0.527 C
====== ========= =============== ========== ============ ============ ============

The aim of 0.3 C with one tilt fitted at tt is met at tt and missed at sf with the stage of 0.8 um main NMOS, 0.355 C with the ideal sensing current and 0.525 C with the silicon one, where the stage before it left 0.489 C and 0.810 C. The total-width schematic met it at tt, ss, ff and fs with the ideal current and missed it at sf (0.428 C). The sweep's gate fails, and the ring term stays open in ``signoff/pending``. The first sizing that was laid out (attempt B of ``doc/dcell_sweep.rst``) left 1.59 C at fs with the ideal current over the narrower span.

At tt, 27 C and I0 the frequency does not move in its seventh digit when the largest step is halved, because the tolerances set the step, and moves by -1.4e-5 when reltol is cut from 1e-5 to 1e-6 (run of commit 29c05bf). The sweep therefore runs at reltol 1e-5, which meets the plan's 1e-4 criterion.

6. Layout
=========

The cell is drawn by ``cells/ltg_dcell/ltg_dcell.tcl`` in Magic from the sizes in its schematic, which the generator reads at build time. It is three ``unithd`` rows high, with the VSS rail on met1 along the bottom edge and VDDA along the top. The NMOS devices sit in a closed p+ ring tied to VSS, and the PMOS devices in an HV n-well inside a closed n+ ring tied to VDDA. The n-well and HVI keep 1.0 um from every edge, and the LEF carries that keep-out as OBS on met3 to met5. The starving devices form the matched groups ``starve_n`` and ``starve_p``, each with a dummy of the same size at both ends. Each device is drawn as the fingers that its schematic states, and the generator refuses a finger wider than 1.0 um, because the keep-out and both rings leave no room for wider ones in three rows. In each row the power-down device, the latch pair and the matching off load share one diffusion (rail, one output, latch source, the other output, rail), so that each output has one inner contact of the same size in each row (Section 2). The gate of each power-down device crosses the cell on met2 to the enable bus of the other row.

The size and area are given below (run ``make views`` and ``signoff run signoff/lovtherm.toml``, commit b4f8dfc).

=============== ===================================
Quantity        Value
=============== ===================================
width           28.06 um (61 sites)
height          8.16 um (3 rows)
area            229.0 um2 (figure ``ltg_dcell.area_um2``)
plan line       150 um2 (plan Section 4.5)
wiring          53.4 fF (figure ``ltg_dcell.wiring_fF``)
=============== ===================================

The cell is 53% over its plan line, because the keep-out and both rings leave room for 1.0 um fingers only, and the starving groups with their dummies take 7.6 um of the NMOS row and 9.4 um of the PMOS row. The power-down devices and their loads added 2.30 um (5 sites, 18.8 um2) and 6.8 fF of wiring to the cell of commit 1a7b11e (25.76 um, 210.2 um2, 46.6 fF). The estimate was redrawn with a running total in ``doc/plan_changes.rst``, and its review is in ``doc/design_review.rst``.

The rings do not place this cell. The same generator draws a second form of it, the tile (``cells/ltg_dcell/ltg_dcell_tile.tcl``), from the same schematic and with the same device rows. The tile is 24.38 um wide (53 sites, 198.9 um2). Its n-well and its ring bars reach both side edges, its VSS rail lies on its bottom p+ bar, and its four buses run under the VDDA rail, so that the stages of a ring block abut and two blocks can stack about their VSS bars (``doc/ring.rst`` Sections 8 and 14). The tile has no LEF and is never placed alone. The standalone cell above keeps its keep-out and closed rings on every side, and its committed LEF is unchanged.

7. Placement
============

``ltg_dcell`` is a primitive, so it follows the first placement rule of plan Section 6.2. It is placed only in rows of its own VDDA region, among cells of this library. Beside another cell of the library its 1.0 um keep-out meets the 2.0 um spacing of HV n-wells, or the two n-wells merge on VDDA.

The cell is not meant to stand beside 1.8 V logic, but the gaps at which it can are measured. The least gaps at which ``sky130_fd_sc_hd`` tap and inverter cells, in both row orientations, are clean in Magic's full DRC and join none of the cell's nets are given below (run ``make placement-search CELL=ltg_dcell``, commit 36c88a9 for the top, bottom and left, and commit b4f8dfc, after the power-down devices widened the cell, for all four sides, which gave the same top, bottom and left gaps). Each equals the hand figure of ``hand/placement.tcl``, taken from the built layout and the kit's cell views. On the sides and the top it is the 2.0 um HV-to-LV n-well spacing (nwell.8), less the cell's n-well margin, plus the 0.19 um by which the kit's n-well reaches past its edge. At the bottom the n-well is 4.07 um inside the edge, so the gap is the 0.24 um reach of the kit's met1 rail plus the 0.14 um met1 spacing.

====== ========= ======================== ==================== ==========================
Side   Least gap Set by                   Cell's n-well margin On the placement grid
====== ========= ======================== ==================== ==========================
top    1.15 um   nwell.8                  1.04 um              one empty row (2.72 um)
bottom 0.38 um   met1.2 to the kit's rail 4.07 um              one empty row (2.72 um)
left   1.19 um   nwell.8                  1.00 um              three sites (1.38 um)
right  0.97 um   nwell.8                  1.22 um              three sites (1.38 um)
====== ========= ======================== ==================== ==========================

The test ``tests/test_placement.tcl``, run by ``make test``, builds each arrangement from the built GDS and the kit's cells, read from ``$PDK_ROOT`` at run time. It holds the cell to these gaps (``cells/ltg_dcell/ltg_dcell.place``). Each side must be clean at its gap. At 0.5 um less, the top and both sides must report the HV-to-LV n-well spacing error. The bottom is set by the rails and not by the n-well, so its closer case (abutted) must report the joined nets instead. There VSS joins the kit's VPWR in one orientation and its VGND in the other. With the kit row 0.20 to 0.24 um below the cell, Magic's full DRC is clean while VSS joins VPWR, because touching metal reads as one legal shape, and the test holds that case to a join (design review DR-21).

Each arrangement is built in two phases, one with the first row in orientation N and one in FS. Above and below the cell, one row of abutting tap and inverter pairs runs 3.68 um past both sides. Beside the cell, one row stands against each of its three rows, and the kit cell nearest to the cell alternates between tap and inverter, so that both kit cells face it in both orientations. For the extraction, substrate isolation is drawn over the cell, so that the substrate shared by VSS and the kit's VGND does not count as a join.

8. Sign-off
===========

``signoff run signoff/lovtherm.toml`` judges ``ltg_dcell`` for drc, lvs, pex and lef, and compares the committed LEF with the one just built. All of these pass, and the run ends in SIGNOFF OPEN because the specification rows wait for blocks that are not built yet (``signoff/pending``). The faults below are planted in copies of the project, and every one is caught but the ring bench's catch of the output short (``.ci/run`` of commit 60bedf7):

* ``tests/faults/dcell_output_short.patch`` bridges OUTP and OUTN in met1, and lvs fails. Its catch by the ring bench is open for a reason of the tool (``doc/ring.rst`` Section 10).
* ``tests/faults/dcell_ring_deleted.patch`` leaves the NMOS outside a closed p+ ring, and ``make check-layout`` fails with "not inside a closed p+ ring".
* ``tests/faults/dcell_no_powerdown.patch`` removes XMPC and XMNC, and the ring bench's release row at sf and 125 C fails: the ring released after a three-wavefront start keeps its three wavefronts.
* ``tests/faults/dcell_latch_on_rails.patch`` puts the latch on the virtual rails, and the ring bench's power-down current row at ff and 125 C fails (Section 2).
* ``tests/faults/dcell_finger_split.patch`` states the devices by their total width and splits them in the generator, and ``make check-layout`` fails on the fingers while LVS passes.

``make check-layout`` passes on the cell. Its own tests build faulty copies of the cell (a ring deleted or cut, a pin moved 5 nm, a dummy erased, the n-well pushed 10 nm into the keep-out) and a missing and a garbled layout file, and each gives its expected verdict. The check also holds each pin's LEF direction to the one that the schematic gives (``lib/pins.tcl``), and every point of a ring side that faces its rail within 2.0 um of a strap to that rail. The cell's worst point is 1.37 um from its nearest strap, and a copy with one of the nine p+ ring straps to VSS left out (``tests/faults/dcell_ring_strap_missing.patch``) fails at 2.7 um.

The leakage inventory (``make leakage``, ``doc/leakage.rst``) finds the devices that hold VDDA off in power-down or leak into a starved net while running, and fails any of them shorter than 0.8 um with no long device in series. The four power-down devices pass. The main NMOS devices (XMN1, XMN2) and the NMOS enable switch (XMNE) were 0.5 um long and failed it (design review DR-36), and they are now drawn at 0.8 um and pass. The main PMOS devices (XMP1, XMP2) and, on the stage after the crossed wrap-around, the PMOS enable switch (XMPE) are still 0.5 um long and stand in ``signoff/pending``, because drawing them at 0.8 um would widen the tile from 24.38 to 26.68 um. By the inventory the stage draws 0.97 nA in power-down at sf, 125 C and 3.6 V in the combined models, against 7.7 nA with the short NMOS, and ``ltg_ring`` draws 14.77 nA, under its 25 nA ceiling (run ``tclsh hand/leakage.tcl``, commit 7250538).

LVS cannot see a wrong finger, because the kit's netgen setup merges parallel devices by adding their widths and drops ``nf`` and ``mult``. ``make check-layout`` therefore also extracts each cell with ``signoff extract`` and compares every device's finger W, L and count in that netlist with the schematic (``lib/fingers.tcl``). Devices are matched by model, gate, bulk and the pair of drain and source nets, the ring's schematic is flattened through its ``ltg_dcell`` instances, and the shorted dummies at the ends of the matched groups are left out on both sides. A netlist that is missing, stale or does not parse fails the cell. The check passes on ``ltg_dcell``, ``ltg_ring`` and ``ltg_ring7``. Its tests (``tests/test_fingers.tcl``) include the schematic of commit 1de16f5, which stated XMPS as one device of W = 2 um against the two drawn 1 um fingers and must fail, a finger count off by one either way, a finger W or L off by 5 nm either way, and garbled and missing netlists. The planted fault ``dcell_finger_split`` brings back that schematic and the generator that split each device into fingers of at most 1 um. The layout is then drawn exactly as before and passes LVS, and ``make check-layout`` must report ``ltg_dcell: finger: XMPS``.

9. Run Time
===========

The run times below were measured on this machine (8 cores). The ``.ci/run`` ran at commit 60bedf7 on two cores while the machine was otherwise idle. The sweep of the schematic as drawn ran at commit 29c05bf beside a sign-off run, and the placement search at commit b4f8dfc beside other jobs.

======================================= ============ =========================================
Run                                     Wall time    Notes
======================================= ============ =========================================
``make views``                          about 5 s    three Magic runs (the cell and both rings)
``.ci/run`` on a clean clone            178 s        two cores (``taskset -c 0,1``), empty HOME,
                                                     sign-off with the ring bench and six faults
``make placement-search``               136 s        two Magic jobs, outside CI
sweep of tt and sf at reltol 1e-5       805 s        two workers, outside CI, beside a
                                                     sign-off run
======================================= ============ =========================================

A sweep point cost about 6 s per simulated us at reltol 1e-5 in that run, against about 22 s in the five-worker sweep of commit fc7afb8, where a corner took 3,066 to 3,414 s of one core. The sweep runs 60 points a corner over 0.6 to 1.8 I0, and a corner took 666 s (tt) and 805 s (sf), so a whole sweep of five corners on two cores takes about 35 minutes on an idle machine and up to two and a half hours on a busy one. It is kept out of CI. The same ``.ci/run`` took 678 s at commit 4da2cb1 and 201 s at commit 1de16f5 on the day of the 178 s run, so its time follows the machine's state (``doc/ring.rst`` Section 11).
