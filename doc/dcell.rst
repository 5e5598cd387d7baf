=====================================
ltg_dcell Differential Delay Cell
=====================================

1. Design
=========

``ltg_dcell`` is the delay cell of the library's temperature rings. It follows the differential delay cell with weak positive feedback of the dissertation "Next Generation Analog-to-Digital Conversion Using Time-based Encoding and Digital Synthesis Techniques" (Section 4.4, Figure 4.13), built from thick-oxide devices only and starved on both sides. A PMOS starving device (gate VBP) and an NMOS starving device (gate VBN) feed two virtual rails (vtop, vbot) through the enable switches. The two main inverters (INP to OUTN and INN to OUTP) sit on those virtual rails. The weak cross-coupled latch between OUTP and OUTN sits on the starving side of the switches (ptop, nbot), so its strength still scales with the starving current, and in power-down the open switches part it from the main inverters (Section 2). With EN low and ENB high the switches open and the cell stops, and two long devices hold OUTP high and OUTN low.

A stage is non-inverting from (INP, INN) to (OUTP, OUTN), so a ring of any length closes with its wrap-around crossed (last OUTP to first INN, last OUTN to first INP).

The devices are sized as follows (W and L in um, ``cells/ltg_dcell/ltg_dcell.spice``).

====== ==================== ====== ====== ===========================
Device Role                 W      L      Gate, drain and source
====== ==================== ====== ====== ===========================
XMPS   PMOS starving        2      2      VBP, ptop from VDDA
XMNS   NMOS starving        1      2      VBN, nbot from VSS
XMPE   PMOS enable          2      0.5    ENB, vtop from ptop
XMNE   NMOS enable          1      0.5    EN, vbot from nbot
XMP1   main inverter        3      0.5    INP, OUTN from vtop
XMN1   main inverter        3      0.5    INP, OUTN from vbot
XMP2   main inverter        3      0.5    INN, OUTP from vtop
XMN2   main inverter        3      0.5    INN, OUTP from vbot
XMP3   latch                0.42   2      OUTP, OUTN from ptop
XMN3   latch                0.42   2      OUTP, OUTN from nbot
XMP4   latch                0.42   2      OUTN, OUTP from ptop
XMN4   latch                0.42   2      OUTN, OUTP from nbot
XMPC   power-down, OUTP     0.42   0.8    EN, OUTP from VDDA
XMNC   power-down, OUTN     0.42   0.8    ENB, OUTN from VSS
XMPD   matching off load    0.42   0.8    VDDA, OUTN from VDDA
XMND   matching off load    0.42   0.8    VSS, OUTP from VSS
====== ==================== ====== ====== ===========================

The inner devices are strong against the starving devices, which keeps f close to proportional to I, and main inverters of equal P and N width keep the exponent of f against I alike at the skewed corners. The starving devices run at a low saturation voltage (W/L of 1 and 0.5 at L = 2 um), which keeps the tilt that each corner needs close to the others (Section 5). They are also the long-channel headers and footers that hold VDDA off in power-down, apart from the power-down devices of Section 2.

2. Power-Down State
===================

In power-down (EN low, ENB high) the enable switches open, and without further devices every node of a ring would float and keep the state that the last window and leakage left. A differential ring of odd N can also run stably with three wavefronts, at three times its frequency (design review DR-20), so a ring released from a floating state may start in that mode. Every stage therefore has a defined power-down state:

* XMPC (PMOS, gate EN) holds OUTP at VDDA and XMNC (NMOS, gate ENB) holds OUTN at VSS. No new pin is needed.
* Each is 0.8 um long, because it is off and leaking while the ring runs at 125 C (plan Section 4.3).
* OUTP and OUTN keep equal loads. XMPD, a PMOS from OUTN to VDDA with its gate at VDDA, and XMND, an NMOS from OUTP to VSS with its gate at VSS, are always off. While the ring runs, each output carries one off PMOS drain with its gate at VDDA and one off NMOS drain with its gate at VSS, of the same size. In the layout each output's drains are one inner contact of the same diffusion in each row: the extracted cell gives OUTP and OUTN the same drain area (1.325 um2) and perimeter (12.98 um). Its wiring is 7.08 fF on OUTP and 7.46 fF on OUTN (extraction of ``signoff run signoff/lovtherm.toml``, the channel lines of the two outputs differ in length).

Every stage of a ring is then in the same state, OUTP high and OUTN low. A stage passes that state on unchanged, except across the crossed wrap-around, where stage 1 sees the opposite of its own state. On release exactly one wavefront therefore starts, at stage 1.

The latch's sources sit on the starving side of the enable switches for this reason. With the latch on the virtual rails, the stage after the wrap-around, whose inputs oppose its held outputs, conducts in power-down from VDDA through XMPC, OUTP, XMN2 (on, its gate INN high), vbot and XMN3 (on, its gate OUTP high) to OUTN and through XMNC to VSS, and on the PMOS side through XMP4 and XMP1. A 15-stage schematic ring built that way drew 24.9 uA from VDDA in power-down at sf, 125 C and 3.6 V, 25 times the whole macro's 1 uA limit. With the latch on ptop and nbot the open switches part the latch from the main inverters, and the same ring drew 57.5 nA (both from one ``.op`` of the schematic ring at each topology, this issue's probe, not kept as a bench). The planted fault ``dcell_latch_on_rails`` moves the latch back and must fail the ring bench's power-down current row (Section 8).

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

The nominal starving current is I0 = 2.5 uA at 27 C. A 15-stage ring of the schematic runs at the following frequencies and VDDA currents at I0 and 27 C, with ideal bias currents and the bias branch not counted (run ``tclsh benches/dcell_sweep.tcl -jobs 5``, commit 1a7b11e).

====== =========== ============
Corner Frequency   Ring current
====== =========== ============
tt     5.599 MHz   12.61 uA
ss     5.466 MHz   11.95 uA
ff     5.760 MHz   13.37 uA
sf     5.780 MHz   13.18 uA
fs     5.456 MHz   12.25 uA
====== =========== ============

The tt frequency lies in the plan's 5 to 10 MHz band for the sensing ring at 27 C. The ring draws about 5.0 uA of VDDA current for each uA of starving current at tt, against about 2.9 uA for the single-ended probe of the plan, because both outputs of each stage swing. The largest ring current of the sweep is 19.9 uA, at ff, 125 C and 1.35 I0.

The hand equation of ``hand/ring.tcl`` (t_d = C V / I with the node capacitance from the device sizes and a swing of one thick-oxide threshold, f = 1 / (2 N t_d), ring current 2 N C VDDA f) gives 4.37 MHz and 9.15 uA at 2 uA, tt and 27 C, against 4.54 MHz and 10.27 uA from ngspice. The test ``hand ring frequency and current against ngspice`` fails when either pair differs by more than a factor of 1.5.

5. Linearity and Residual After Trim
====================================

A 15-stage ring of the cell was swept before layout from 0.75 to 1.35 times I0 and over -40, 0, 27, 50, 100 and 125 C at all five corners (``doc/dcell_sweep.rst`` gives the method, every table and the sizing attempts). The least and greatest exponent of f against I over temperature and the residual after a two-point trim at 0 and 100 C, with ideal currents (sensing current proportional to absolute temperature, reference constant or tilted), are summarised below (run as in Section 3).

====== =============== ========== ============ ============ =========
Corner Exponent,       Constant   tt tilt      Own tilt     Own
       least, greatest reference  -5.64e-4/K   per K        residual
====== =============== ========== ============ ============ =========
tt     0.899, 0.955    3.07 C     0.122 C      -5.64e-4     0.122 C
ss     0.902, 0.956    2.92 C     0.261 C      -5.44e-4     0.151 C
ff     0.896, 0.954    3.18 C     0.197 C      -5.84e-4     0.132 C
sf     0.905, 0.969    3.29 C     0.470 C      -6.23e-4     0.278 C
fs     0.895, 0.947    2.84 C     0.305 C      -5.32e-4     0.134 C
====== =============== ========== ============ ============ =========

The aim of 0.3 C with one tilt fitted at tt is met at tt, ss and ff and missed at sf (0.47 C) and, narrowly, at fs (0.305 C). Each corner with its own tilt stays under 0.3 C, and the best common tilt over the five corners (-5.83e-4 per kelvin) leaves 0.41 C at sf. The sweep's gate judges the tt tilt, as the reference mix is set at tt, so it fails with 0.47 C at sf and the ring term stays open in ``signoff/pending``. The first sizing that was laid out (attempt B of ``doc/dcell_sweep.rst``) left 1.59 C at fs and 1.20 C with the best common tilt.

At tt, 27 C and I0 the frequency does not move when the largest step is halved, because the tolerances set the step, and moves by 5.4e-6 when reltol is cut from 1e-5 to 1e-6. The sweep therefore runs at reltol 1e-5, which meets the plan's 1e-4 criterion.

6. Layout
=========

The cell is drawn by ``cells/ltg_dcell/ltg_dcell.tcl`` in Magic from the sizes in its schematic, which the generator reads at build time. It is three ``unithd`` rows high, with the VSS rail on met1 along the bottom edge and VDDA along the top. The NMOS devices sit in a closed p+ ring tied to VSS, and the PMOS devices in an HV n-well inside a closed n+ ring tied to VDDA. The n-well and HVI keep 1.0 um from every edge, and the LEF carries that keep-out as OBS on met3 to met5. The starving devices form the matched groups ``starve_n`` and ``starve_p``, each with a dummy of the same size at both ends. Devices wider than 1.0 um are drawn as 1.0 um fingers, because the keep-out and both rings leave no room for wider ones in three rows.

The size and area are given below (run ``make views`` and ``signoff run signoff/lovtherm.toml``, commit 1a7b11e).

=============== ===================================
Quantity        Value
=============== ===================================
width           25.76 um (56 sites)
height          8.16 um (3 rows)
area            210.2 um2 (figure ``ltg_dcell.area_um2``)
plan line       150 um2 (plan Section 4.5)
wiring          46.6 fF (figure ``ltg_dcell.wiring_fF``)
=============== ===================================

The cell is 40% over its plan line, because the keep-out and both rings leave room for 1.0 um fingers only, and the starving groups with their dummies take 7.6 um of the NMOS row and 9.4 um of the PMOS row. The estimate was redrawn with a running total in ``doc/plan_changes.rst``, and its review is in ``doc/design_review.rst``.

7. Placement
============

``ltg_dcell`` is a primitive, so it follows the first placement rule of plan Section 6.2. It is placed only in rows of its own VDDA region, among cells of this library. Beside another cell of the library its 1.0 um keep-out meets the 2.0 um spacing of HV n-wells, or the two n-wells merge on VDDA.

The cell is not meant to stand beside 1.8 V logic, but the gaps at which it can are measured. The least gaps at which ``sky130_fd_sc_hd`` tap and inverter cells, in both row orientations, are clean in Magic's full DRC and join none of the cell's nets are given below (run ``make placement-search CELL=ltg_dcell``, commit 36c88a9). Each equals the hand figure of ``hand/placement.tcl``, taken from the built layout and the kit's cell views. On the sides and the top it is the 2.0 um HV-to-LV n-well spacing (nwell.8), less the cell's n-well margin, plus the 0.19 um by which the kit's n-well reaches past its edge. At the bottom the n-well is 4.07 um inside the edge, so the gap is the 0.24 um reach of the kit's met1 rail plus the 0.14 um met1 spacing.

====== ========= ======================== ==================== ==========================
Side   Least gap Set by                   Cell's n-well margin On the placement grid
====== ========= ======================== ==================== ==========================
top    1.15 um   nwell.8                  1.04 um              one empty row (2.72 um)
bottom 0.38 um   met1.2 to the kit's rail 4.07 um              one empty row (2.72 um)
left   1.19 um   nwell.8                  1.00 um              three sites (1.38 um)
right  1.11 um   nwell.8                  1.08 um              three sites (1.38 um)
====== ========= ======================== ==================== ==========================

The test ``tests/test_placement.tcl``, run by ``make test``, builds each arrangement from the built GDS and the kit's cells, read from ``$PDK_ROOT`` at run time. It holds the cell to these gaps (``cells/ltg_dcell/ltg_dcell.place``). Each side must be clean at its gap. At 0.5 um less, the top and both sides must report the HV-to-LV n-well spacing error. The bottom is set by the rails and not by the n-well, so its closer case (abutted) must report the joined nets instead. There VSS joins the kit's VPWR in one orientation and its VGND in the other. With the kit row 0.20 to 0.24 um below the cell, Magic's full DRC is clean while VSS joins VPWR, because touching metal reads as one legal shape, and the test holds that case to a join (design review DR-21).

Each arrangement is built in two phases, one with the first row in orientation N and one in FS. Above and below the cell, one row of abutting tap and inverter pairs runs 3.68 um past both sides. Beside the cell, one row stands against each of its three rows, and the kit cell nearest to the cell alternates between tap and inverter, so that both kit cells face it in both orientations. For the extraction, substrate isolation is drawn over the cell, so that the substrate shared by VSS and the kit's VGND does not count as a join.

8. Sign-off
===========

``signoff run signoff/lovtherm.toml`` judges ``ltg_dcell`` for drc, lvs, pex and lef, and compares the committed LEF with the one just built. All of these pass, and the run ends in SIGNOFF OPEN because the specification rows wait for blocks that are not built yet (``signoff/pending``). Two faults are planted in copies of the project, and both are caught:

* ``tests/faults/dcell_output_short.patch`` bridges OUTP and OUTN in met1, and lvs fails.
* ``tests/faults/dcell_ring_deleted.patch`` leaves the NMOS outside a closed p+ ring, and ``make check-layout`` fails with "not inside a closed p+ ring".

``make check-layout`` passes on the cell. Its own tests build faulty copies of the cell (a ring deleted or cut, a pin moved 5 nm, a dummy erased, the n-well pushed 10 nm into the keep-out) and a missing and a garbled layout file, and each gives its expected verdict.

9. Run Time
===========

The run times below were measured on this machine (8 cores). The sweep was run at commit 1a7b11e, the placement search at commit 36c88a9, and the other runs at commit 6bbe665.

======================================= ============ =========================================
Run                                     Wall time    Notes
======================================= ============ =========================================
``make views``                          about 2 s    one Magic run
``signoff run signoff/lovtherm.toml``   17 s         drc, lvs, pex, lef, lock, two faults
``tclsh tests/run.tcl``                 80 s         own tests, about one core, about 40 s
                                                     in the placement test
``.ci/run`` on a clean clone            91 s         two cores (``taskset -c 0,1``), empty HOME
``make placement-search``               338 s        one core, outside CI
``make sweep`` at reltol 1e-5           1,839 s      five workers, outside CI
======================================= ============ =========================================

A sweep point costs about 21 s per simulated us at reltol 1e-5, about 2.5 times as much as at reltol 1e-4, so a whole sweep on two cores takes about 75 minutes, and it is kept out of CI.
