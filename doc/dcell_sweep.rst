=======================================
ltg_dcell Sizing and f(I, T) Sweep
=======================================

1. Design
=========

``ltg_dcell`` is the delay cell of the temperature rings, after the
differential delay cell with weak positive feedback of Section 4.4 (Figure
4.13) of the dissertation "Next Generation Analog-to-Digital Conversion Using
Time-based Encoding and Digital Synthesis Techniques". One PMOS starving
device (gate VBP) and one NMOS starving device (gate VBN) feed the virtual
rails vtop and vbot through the enable switches. Two main inverters
(INP to OUTN, INN to OUTP) sit on those rails, and a weak cross-coupled
latch between OUTP and OUTN sits on the starving side of the switches (ptop,
nbot). Two long devices hold OUTP high and OUTN low in power-down, each
output carries a matching off load, and every sweep point starts from that
state (``doc/dcell.rst`` Section 2). Only W and L were sized; the latch
sources and the power-down devices came after the sizing of Section 7, and
Sections 1 to 6 are the sweep of the cell with them.

The cell is sized as follows (``cells/ltg_dcell/ltg_dcell.spice``). Each
device is stated as it is drawn, m parallel fingers of width W and length L in
um, since commit 29c05bf. Before it the schematic stated XMPS, XMPE and the
four main inverter devices as one device of their total width, which the
kit's models treat as a different device from the drawn fingers (design
review DR-32).

====== ============== ====== ====== ====== ==============================
Device Role           W      L      m      Note
====== ============== ====== ====== ====== ==============================
XMPS   PMOS starving  1      2      2      mirrors the bias diode
XMNS   NMOS starving  1      2      1      mirrors the bias diode
XMPE   PMOS enable    1      0.5    2      gate ENB
XMNE   NMOS enable    1      0.8    1      gate EN
XMP1   main inverter  1      0.5    3      INP to OUTN
XMN1   main inverter  1      0.8    3      INP to OUTN
XMP2   main inverter  1      0.5    3      INN to OUTP
XMN2   main inverter  1      0.8    3      INN to OUTP
XMP3   latch          0.42   2      1      OUTP to OUTN
XMN3   latch          0.42   2      1      OUTP to OUTN
XMP4   latch          0.42   2      1      OUTN to OUTP
XMN4   latch          0.42   2      1      OUTN to OUTP
XMPC   power-down     0.42   0.8    1      gate EN, holds OUTP at VDDA
XMNC   power-down     0.42   0.8    1      gate ENB, holds OUTN at VSS
XMPD   off load       0.42   0.8    1      gate VDDA, on OUTN
XMND   off load       0.42   0.8    1      gate VSS, on OUTP
====== ============== ====== ====== ====== ==============================

The main NMOS XMN1 and XMN2 and the NMOS enable switch XMNE are 0.8 um long
since commit 1d1a358, so that the main NMOS whose input is low no longer
holds VDDA off alone in power-down with a short channel (the plan's finding
R5-8, ``doc/leakage.rst``). They were 0.5 um long before. The total gate area
is 20.3 um2 per cell (18.2 um2 before). The nominal starving current I0 is
2.5 uA. At tt and 27 C the 15-stage ring then runs at 4.431 MHz and draws
11.64 uA from VDDA (ring only, bias branch excluded), against 5.564 MHz and
12.70 uA with the main NMOS at 0.5 um (commit 29c05bf), 5.432 MHz and
12.41 uA when the schematic stated the devices by their total width (commit
fc7afb8), and 5.60 MHz and 12.6 uA before the power-down devices. The longer
gates load every output node, so the schematic ring, which has no wiring,
slows by 20%, more than the 13% of the extracted ring (``doc/ring.rst``
Section 3).

Each stage is non-inverting from (INP, INN) to (OUTP, OUTN), so a ring is
closed with the wrap-around crossed (last OUTP to first INN, last OUTN to
first INP). With a straight wrap-around the differential loop does not
invert and the ring latches.

2. Hand Equation
================

``hand/ring.tcl`` predicts the ring frequency from the starving current I,
the node capacitance C and the swing V that a node travels from its virtual
rail before the next stage takes the current.

* stage delay t_d = C V / I, ring frequency f = 1 / (2 N t_d)
* C is the next stage's main inverter gates, this stage's latch gates driven
  by the node, and the drains of the six devices on the node (main inverter,
  latch, power-down device or its matching load), found from the cell's
  connections
* gate capacitance is Cox W L plus both overlaps, drain capacitance is the
  gate-drain overlap counted twice

The constants are listed below.

======================== ============== =====================================
Constant                 Value          Source
======================== ============== =====================================
Cox                      2.98 fF/um2    eps_ox / tox, tox = 11.6 nm
NMOS overlap             0.275 fF/um    cgdo of the nfet_g5v0d10v5 model
PMOS overlap             0.194 fF/um    cgdo of the pfet_g5v0d10v5 model
drain junction           0              ad = as = 0 at schematic level
swing V                  0.75 V         thick-oxide threshold
======================== ============== =====================================

For the chosen sizes C is 20.7 fF, and the equation gives 4.29 MHz at 2 uA
for 15 stages. ngspice gives 4.55 MHz at tt and 27 C, a ratio of 0.94. The
ring current 2 N C VDDA f gives 9.33 uA against 10.40 uA from ngspice (the
test's printout in ``tclsh tests/run.tcl``, commit a66403a). The hand
equation counts each device by its whole width, m W, and the schematic's
finger model makes the ngspice ring about 3% faster than the total-width
schematic did (4.42 MHz at commit b4f8dfc). The
test ``hand ring frequency and current against ngspice`` in
``tests/test_hand_ring.tcl`` fails when either pair differs by more than a
factor of 1.5.

3. Sweep
========

``benches/dcell_sweep.tcl`` (``make sweep``) builds its decks with
``ring::deck`` from ``benches/ring_deck.tcl``. Each deck holds a 15-stage ring
of the cell, an ideal current into a diode-connected NMOS built from the
fingers of XMNS (VBN), and a copy of that NMOS into a diode-connected PMOS
built from the fingers of XMPS (VBP), each diode as many fingers of the same
W and L as the device it feeds. The bias runs from its own 3.3 V source, so the reported current is the
ring's own. Each point starts from the operating point in power-down (EN at
0 V, ENB at VDDA), where every stage holds OUTP high and OUTN low, and the
enables switch at 50 ns. The crossed wrap-around then leaves one wavefront at
stage 1, so no kick is needed. The frequency is taken from the rising zero
crossings of v(p1) - v(n1) after the release, from rise 2 to rise 6. A ring
that does not reach rise 6 prints 0 and is run once more with a longer stop
time.

Each corner is one ngspice start that loops over the six temperatures
(-40, 0, 27, 50, 100 and 125 C) and ten currents. Eight currents form the grid
0.6, 0.75, 0.9, 1.0, 1.2, 1.35, 1.5 and 1.8 I0, which spans the silicon range
of a PTAT current set by the ``res_xhigh_po`` resistor (0.66 to 1.69 I0, plan
Section 4.4). The ninth is the ideal sensing current I_sense = I0 T / 300 K of
that temperature, and the tenth the silicon sensing current, I_sense divided
by R(T) / R(27 C) with the model card's tc1 = -2.47e-3 and tc2 = 2.7e-6 per
kelvin (tnom 25 C), which ngspice does not apply to that resistor (plan
Section 7.5). Corners run in two parallel workers, and the raw points and a
summary are written to ``build/sweep/``.

The residual uses ideal currents. D = f(I_sense) / f(I_ref) is mapped to
temperature through its values at 0 and 100 C, and the residual is the
largest absolute difference between T_est and T over the six temperatures. The reference is first
constant (I_ref = I0) and then tilted, I_ref = I0 (1 + a (T - 300 K)), with
the one tilt a that gives the least residual at tt applied unchanged at the
other corners. The tilted reference frequency is interpolated in log-log
through the three grid points nearest to the current, and at tt the tilted
currents are also simulated directly to bound that interpolation (Section 6).
With the silicon sensing current the reference current is divided by the same
R(T) / R(27 C), because both currents are set by the same kind of resistor;
a ring with f exactly proportional to I then leaves no residual, and the
figure is the ring's own error over the wider current span. Its tilt is
fitted at tt again.

The stage with its main NMOS and NMOS enable switch at 0.8 um was swept at tt and sf by ``tclsh benches/dcell_sweep.tcl -corners "tt sf" -jobs 2`` at commit 1d1a358. Each corner took 2,229 s (tt) and 2,478 s (sf) of wall time for its 60 transients at reltol 1e-5, with both workers beside a second sweep and a sign-off run on the machine's eight cores. The second sweep ran the same schematic with XMNE at 0.5 um (``-cell`` of a copy of commit 1d1a358 with that one length, ``-out`` of its own), to show what the longer enable switch costs (Section 6). The worker files of the first are kept in ``tests/cases/sweep_l08/``, where a test of the report reads them, and the figures of Sections 1 and 4 to 6 marked 1d1a358 come from it. Before that repair, the schematic as drawn was swept at tt and sf, the corner with the largest residual, by ``tclsh benches/dcell_sweep.tcl -corners "tt sf" -jobs 2`` at commit 29c05bf. Each corner took 666 s (tt) and 805 s (sf) of one core for its 60 transients at reltol 1e-5, while a sign-off run and the ring bench's comparisons shared the machine's eight cores. The worker files of that run are kept in ``tests/cases/sweep_drawn/``, where a test of the report reads them. The figures of Sections 1 and 4 to 6 for tt and sf come from that run. ss, ff and fs were not swept again, and their figures come from the last sweep at every corner, ``tclsh benches/dcell_sweep.tcl -jobs 5`` at commit fc7afb8, on the schematic that stated devices by their total width (``make sweep`` runs the same with two workers). Its worker files are kept in ``tests/cases/sweep/``. The tables name the run of every row. The first sweep of the same sizes, without the power-down devices and over 0.75 to 1.35 I0, ran at commit 1a7b11e. The attempts of Section 7 came from the same script on copies of the cell before the power-down devices, as listed there.

4. Step Check
=============

The transient runs with reltol = 1e-5, trtol = 1 and a largest step (tmax) of 4 ns. The local truncation error, not tmax, sets the step. Early probes with a step set by tmax alone converged only to first order, with the period moving 7% from 2 to 1 ns and 0.1% from 0.5 to 0.25 ns. The check at tt, 27 C and I0 gives the following changes of frequency (printed by the sweep of the schematic as drawn, Section 3). The run times per simulated microsecond are four times lower than in the sweep of commit fc7afb8 (21.7 s per us), which ran with five workers beside other jobs.

============== ========= ====================== ====== ============ ========== ============
Case           Run       Options                tmax   f            Change     Run time
============== ========= ====================== ====== ============ ========== ============
base           29c05bf   reltol=1e-5 trtol=1    4 ns   5.564390 MHz            5.9 s per us
tmax halved    29c05bf   reltol=1e-5 trtol=1    2 ns   5.564390 MHz 0          5.5 s per us
reltol tenth   29c05bf   reltol=1e-6 trtol=1    4 ns   5.564310 MHz -1.4e-5    12.5 s per us
base           1d1a358   reltol=1e-5 trtol=1    4 ns   4.431160 MHz            14.5 s per us
tmax halved    1d1a358   reltol=1e-5 trtol=1    2 ns   4.431180 MHz +4.5e-6    15.0 s per us
reltol tenth   1d1a358   reltol=1e-6 trtol=1    4 ns   4.431010 MHz -3.4e-5    35.5 s per us
============== ========= ====================== ====== ============ ========== ============

Cutting the tolerance tenfold moves the frequency by 1.4e-5 in the run of commit 29c05bf and 3.4e-5 in that of commit 1d1a358, within the 1e-4 criterion of plan Section 7.5. The run times of commit 1d1a358 are about 2.5 times those of commit 29c05bf, because the machine was busy with a second sweep and a sign-off run. On the earlier sizes (attempt B) the same cut from reltol 1e-4 moved the frequency by 2.7e-4, which is why the sweep runs at 1e-5. Halving trtol stopped the run with a timestep too small just after the start, in the first sweep's runs from a kick on stage 1, so it is not in the table.

5. Exponent
===========

The exponent of f against I is the slope of a log-log fit over the eight grid points, 0.6 to 1.8 I0, at each temperature. The exponents are listed below.

====== ========= ======== ======== ======== ======== ======== ========
Corner Run       -40 C    0 C      27 C     50 C     100 C    125 C
====== ========= ======== ======== ======== ======== ======== ========
tt     1d1a358   0.924    0.910    0.901    0.894    0.879    0.872
sf     1d1a358   0.940    0.922    0.912    0.903    0.886    0.878
tt     29c05bf   0.923    0.909    0.900    0.893    0.878    0.870
sf     29c05bf   0.932    0.917    0.907    0.898    0.880    0.870
tt     fc7afb8   0.945    0.930    0.921    0.913    0.896    0.888
ss     fc7afb8   0.945    0.931    0.922    0.915    0.899    0.890
ff     fc7afb8   0.944    0.929    0.919    0.911    0.894    0.885
sf     fc7afb8   0.957    0.941    0.931    0.922    0.903    0.893
fs     fc7afb8   0.937    0.924    0.915    0.908    0.892    0.884
====== ========= ======== ======== ======== ======== ======== ========

The exponent falls with temperature at every corner, by about 0.05 to 0.06 from -40 to 125 C, and the corners lie within 0.02 of each other at every temperature in each run. The schematic as drawn lowers it by about 0.02 at tt and sf, so its ring is a little less linear than the total-width schematic had shown. The 0.8 um main NMOS leaves it within 0.008 of the stage before at tt and sf. Over the wider span it is about 0.01 lower than over 0.75 to 1.35 I0 in the first sweep (0.955 at tt and -40 C there), because the fit now reaches further into the currents where f bends away from a power law.

6. Residual After Trim
======================

**Ideal sensing current.** For the stage with its main NMOS at 0.8 um the tilt fitted at tt is a = -6.06e-4 per kelvin, so the reference current falls by 10.0% from -40 to 125 C. The residual after the two-point trim at 0 and 100 C is given below for each corner, each run's rows with that run's own tt tilt (-6.08e-4 per kelvin at commit 29c05bf and -5.96e-4 at commit fc7afb8).

========== ========= ============ ============ ============ ======================================
Corner     Run       f at 27 C    Constant     Tilted       Signed error with the tilt at -40, 27,
                     and I0       reference    reference    50 and 125 C
========== ========= ============ ============ ============ ======================================
tt         1d1a358   4.431 MHz    3.36 C       0.045 C      +0.045, -0.010, -0.004, -0.045
sf         1d1a358   4.478 MHz    3.85 C       0.355 C      -0.355, +0.109, +0.137, -0.252
tt         29c05bf   5.564 MHz    3.32 C       0.089 C      +0.089, -0.003, +0.020, -0.089
sf         29c05bf   5.781 MHz    3.73 C       0.489 C      -0.254, +0.150, +0.232, -0.489
tt         fc7afb8   5.432 MHz    3.27 C       0.100 C      +0.100, -0.007, +0.007, -0.100
ss         fc7afb8   5.298 MHz    3.13 C       0.231 C      +0.231, -0.044, -0.038, -0.081
ff         fc7afb8   5.594 MHz    3.33 C       0.198 C      +0.043, +0.023, +0.043, -0.198
sf         fc7afb8   5.617 MHz    3.44 C       0.428 C      -0.020, +0.079, +0.139, -0.428
fs         fc7afb8   5.284 MHz    3.08 C       0.250 C      +0.250, -0.063, -0.057, -0.043
========== ========= ============ ============ ============ ======================================

At tt the tilted currents were also simulated directly, which gave a residual of 0.090 C against 0.089 C from the interpolation, with an interpolation error of 2.5e-5 in frequency (commit 29c05bf), and 0.059 C against 0.045 C with the same interpolation error at commit 1d1a358.

The aim of 0.3 C with the tt tilt is met at tt and missed at sf, where the stage with its main NMOS at 0.8 um leaves 0.355 C, the stage before it 0.489 C and the total-width schematic 0.428 C. The longer main NMOS therefore lowers the worst residual, by 0.13 C with the ideal sensing current and 0.29 C with the silicon one. The cell before the power-down devices, swept over 0.75 to 1.35 I0, left 0.470 C at sf and 0.305 C at fs (commit 1a7b11e). The tilt that each corner would need on its own, and the residual it leaves, are listed below with those of the silicon sensing current.

====== ========= ============ =========== ============ ===========
Corner Run       Own tilt a   Residual,   Own tilt a   Residual,
                 (ideal)      ideal       (silicon)    silicon
====== ========= ============ =========== ============ ===========
tt     1d1a358   -6.06e-4/K   0.045 C     -7.40e-4/K   0.165 C
sf     1d1a358   -6.73e-4/K   0.033 C     -8.50e-4/K   0.156 C
tt     29c05bf   -6.08e-4/K   0.089 C     -7.26e-4/K   0.206 C
sf     29c05bf   -6.94e-4/K   0.214 C     -8.59e-4/K   0.370 C
tt     fc7afb8   -5.96e-4/K   0.100 C     -7.13e-4/K   0.216 C
ss     fc7afb8   -5.78e-4/K   0.137 C     -6.90e-4/K   0.241 C
ff     fc7afb8   -6.13e-4/K   0.140 C     -7.31e-4/K   0.226 C
sf     fc7afb8   -6.47e-4/K   0.260 C     -8.07e-4/K   0.460 C
fs     fc7afb8   -5.72e-4/K   0.120 C     -6.55e-4/K   0.215 C
====== ========= ============ =========== ============ ===========

In the run of commit 1d1a358 the tilts that tt and sf need lie 0.67e-4 per kelvin apart with the ideal sensing current, and the best common tilt of the two corners (-6.35e-4 per kelvin) leaves 0.198 C at sf. In the run of commit 29c05bf the tilts that tt and sf need lie 0.86e-4 per kelvin apart with the ideal sensing current, against 0.51e-4 in the run of commit fc7afb8, and the best common tilt of the two corners (-6.55e-4 per kelvin) leaves 0.340 C at sf. In the run of commit fc7afb8 the needed tilts of the five corners lie within 0.75e-4 per kelvin of each other, and the best common tilt (-6.16e-4 per kelvin) leaves 0.360 C at sf.

**Silicon sensing current.** With the sensing current that the resistor's coefficients give (0.66 to 1.69 I0) and the reference divided by the same resistor ratio, the tilt fitted at tt is -7.40e-4 per kelvin for the stage with its main NMOS at 0.8 um (-7.26e-4 for the stage before it at commit 29c05bf and -7.13e-4 in the run of commit fc7afb8), and the residuals are given below, each run's rows with its own tt tilt.

========== ========= ============ ============ ======================================
Corner     Run       Constant     Tilted       Signed error with the tilt at -40, 27,
                     reference    reference    50 and 125 C
========== ========= ============ ============ ======================================
tt         1d1a358   4.02 C       0.165 C      +0.165, -0.036, -0.029, -0.165
sf         1d1a358   4.76 C       0.525 C      -0.453, +0.188, +0.258, -0.525
tt         29c05bf   3.88 C       0.206 C      +0.206, -0.022, +0.015, -0.206
sf         29c05bf   4.53 C       0.810 C      -0.351, +0.238, +0.381, -0.810
tt         fc7afb8   3.84 C       0.216 C      +0.216, -0.014, +0.020, -0.216
ss         fc7afb8   3.67 C       0.370 C      +0.370, -0.061, -0.045, -0.163
ff         fc7afb8   3.93 C       0.285 C      +0.130, +0.034, +0.082, -0.285
sf         fc7afb8   4.18 C       0.772 C      -0.054, +0.166, +0.278, -0.772
fs         fc7afb8   3.46 C       0.527 C      +0.527, -0.141, -0.147, -0.025
========== ========= ============ ============ ======================================

The wider span of the silicon current raises the residual 1.4 to 2.3 times at every corner: the sensing ring now runs from 0.66 to 1.69 I0 while the reference ring stays near I0, so the exponent's fall with current and temperature weighs more. The best common tilt of tt and sf in the run of commit 1d1a358 (-7.81e-4 per kelvin) leaves 0.388 C at sf, in the run of commit 29c05bf (-7.96e-4 per kelvin) 0.580 C, and that of the five corners in the run of commit fc7afb8 (-7.42e-4 per kelvin) 0.678 C.

**Enable switch length.** The NMOS enable switch XMNE holds VDDA off in power-down on the stage after the crossed wrap-around, so it was lengthened with the main NMOS. The two sweeps of commit 1d1a358 compare it at both lengths (Section 3), each with its own tt tilt, as given below.

============ ============ ================ ================ ======================
XMNE length  f at 27 C    Ideal, tt and sf Silicon, tt and  Common tilt, ideal
             and I0, tt                    sf               and silicon
============ ============ ================ ================ ======================
0.8 um       4.431 MHz    0.045, 0.355 C   0.165, 0.525 C   0.198, 0.388 C
0.5 um       4.419 MHz    0.030, 0.366 C   0.136, 0.612 C   0.205, 0.431 C
============ ============ ================ ================ ======================

The longer switch raises the tt residual by 0.015 to 0.029 C and lowers the sf residual, the worst of the two corners, by 0.011 C with the ideal sensing current and 0.087 C with the silicon one, so it costs no accuracy at the worst corner. The ring runs 0.3% faster with it, which was not traced to a device.

The sweep's gate judges the tilt fitted at tt against 0.3 C with both sensing currents, as the reference mix is set from runs at tt. For the stage with its main NMOS at 0.8 um it fails with 0.355 C (ideal) and 0.525 C (silicon), both at sf, so ``make sweep`` exits non-zero. The stage before it failed with 0.489 C and 0.810 C. The silicon figure is the one that silicon will see, so the ring term of the accuracy budget stays open with it in ``signoff/pending`` (``plan:budget:ring_nonlinearity``). ss, ff and fs were not swept with the schematic as drawn, at either length of the main NMOS, so the worst corner is known only from tt and sf, and the run of commit fc7afb8 had sf as its worst corner too. The reference current of the real bias core is not a linear tilt over a resistor ratio, and the accuracy bench on ``ltg_tcore`` replaces these ideal-current figures.

7. Sizing Attempts
==================

The attempts below are listed in the order they were made. A to G were swept at tt over the six temperatures with the grid 0.9, 1.0 and 1.2 I0 plus the sensing point, at I0 = 2 uA, reltol 1e-4 and rises 3 to 8 (G at sf only, I0 = 2.5 uA). B was then swept at every corner at I0 = 2.5 uA and reltol 1e-5, where it left 0.137, 0.277, 0.117, 0.793 and 1.593 C at tt, ss, ff, sf and fs with the tt tilt, and 1.20 C at fs with the best common tilt (``tclsh benches/dcell_sweep.tcl -jobs 5`` at commit 1910b0a, with the gate from a second analysis of the same points at commit 99ec6ee). N4 to RS2 were swept at tt, sf and fs with the grid 0.9, 1.0 and 1.2 I0 plus the sensing point at I0 = 2.5 uA (``tclsh benches/dcell_sweep.tcl -corners "tt sf fs" -grid "0.9 1.0 1.2" -stepcheck 0 -cell FILE``), N4 and R33 at reltol 1e-4 and the others at 1e-5. Sizes are W/L in um for the starving P and N, the enable P and N, the inverter P and N, and the latch.

======= ============================================== ========= ========= =================== ===================
Attempt Sizes                                          f at 27 C Tilt a    Residual with tt    Own tilts tt, sf,
                                                       at tt     per K     tilt: tt, sf, fs    fs (1e-4 per K)
======= ============================================== ========= ========= =================== ===================
A       2/2, 1/2; 2/0.5, 1/0.5; 2/0.5, 1/0.5; 0.42/1   8.9 MHz   not swept not swept           not swept
C       1/4, 0.5/4; 2/0.5, 1/0.5; 2/0.5, 1/0.5; 0.42/1 8.61 MHz  -5.17e-4  0.154 C at tt       not run
D       8/2, 4/2; 2/0.5, 1/0.5; 2/0.5, 1/0.5; 0.42/1   9.41 MHz  -4.33e-4  0.282 C at tt       not run
E       8/1, 4/1; 4/0.5, 2/0.5; 2/0.5, 1/0.5; 0.42/1   10.36 MHz -4.91e-4  0.408 C at tt       not run
F       8/2, 4/2; 4/0.5, 2/0.5; 4/0.5, 2/0.5; 0.42/2   5.43 MHz  -5.12e-4  0.389 C at tt       not run
G       1/4, 1/4; 2/0.5, 1/0.5; 4/0.5, 2/0.5; 0.42/2   sf only   tt tilt   0.966 C at sf       not run
B       1/4, 0.5/4; 2/0.5, 1/0.5; 4/0.5, 2/0.5; 0.42/2 5.593 MHz -5.05e-4  0.137, 0.793, 1.593 -5.05, -6.68, -3.49
N4      as B, inverter N 4/0.5                         4.376 MHz -6.31e-4  0.191, 1.096, 0.734 -6.31, -8.29, -5.43
R33     as B, inverters 3/0.5, 3/0.5                   5.513 MHz -6.33e-4  0.103, 1.027, 0.677 -6.33, -8.38, -5.57
S2      as B, starving 2/2, 1/2                        5.791 MHz -5.34e-4  0.063, 0.326, 0.743 -5.34, -6.08, -4.61
RS      as R33, starving 2/2, 1/2 (chosen)             5.599 MHz -5.64e-4  0.122, 0.469, 0.305 -5.64, -6.23, -5.33
RS2     as RS, starving 4/1, 2/1                       5.785 MHz -5.77e-4  0.127, 0.431, 0.288 -5.77, -6.28, -5.47
======= ============================================== ========= ========= =================== ===================

The attempts show two levers. The ratio of the main inverters sets the level of the exponent at the skewed corners: at a P to N width ratio of about 1 the 27 C exponents of sf and fs are equal, while at 2 (B) fs sits 0.09 higher. The ratio alone (N4, R33) only moved the worst corner from fs to sf. The starving devices' saturation voltage sets the spread of the tilt between corners: the same gate area at four times the W/L (S2) halved the spread of the own tilts. The two levers add in RS, which has the smallest spread of the attempts swept at every corner. RS2 goes one step further along the second lever and gains 0.04 C at sf. It was not swept at ss and ff and was not adopted. A wider NMOS starving device alone (G) made sf worse. Single-point probes at 27 C of a stronger and a weaker latch (0.42/1 and 0.42/4) and of wider inverters (P 8/0.5, and P 2/0.5 with N 4/0.5) moved the sf to fs spread of the exponent little or pushed the exponent above 1, and were not swept.

8. Limits
=========

* The aim of 0.3 C is missed at sf with the tt tilt: for the stage with its main NMOS at 0.8 um 0.355 C with the ideal sensing current and 0.525 C with the silicon sensing current (0.198 C and 0.388 C with the best common tilt of tt and sf), and for the stage before it 0.489 C and 0.810 C. The ring term stays open in ``signoff/pending`` (``plan:budget:ring_nonlinearity``). The sizing attempts of Section 7 were judged on the total-width schematic with the ideal sensing current over the narrower span, and none was repeated with the schematic as drawn or the silicon current.
* ss, ff and fs were swept only on the total-width schematic (commit fc7afb8).
* The frequency is read from rise 2 after the release from power-down. The attempt G needed four periods to settle at sf, so a cell with a slower start needs ``-skip 4``.
* The residuals are for the schematic without layout parasitics, with ideal currents and with the bias mirror of Section 3. Wider starving devices run at a lower overdrive, so a given threshold mismatch gives more current mismatch, which was not evaluated here.
