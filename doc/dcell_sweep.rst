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
(INP to OUTN, INN to OUTP) and a weak cross-coupled latch between OUTP and
OUTN sit on those rails. The topology is fixed, and only W and L were sized.

The cell is sized as follows (``cells/ltg_dcell/ltg_dcell.spice``, W and L in
um, every device a single finger).

====== ============== ====== ====== ==============================
Device Role           W      L      Note
====== ============== ====== ====== ==============================
XMPS   PMOS starving  1      4      long L, mirrors the bias diode
XMNS   NMOS starving  0.5    4      long L, mirrors the bias diode
XMPE   PMOS enable    2      0.5    gate ENB
XMNE   NMOS enable    1      0.5    gate EN
XMP1   main inverter  4      0.5    INP to OUTN
XMN1   main inverter  2      0.5    INP to OUTN
XMP2   main inverter  4      0.5    INN to OUTP
XMN2   main inverter  2      0.5    INN to OUTP
XMP3   latch          0.42   2      OUTP to OUTN
XMN3   latch          0.42   2      OUTP to OUTN
XMP4   latch          0.42   2      OUTN to OUTP
XMN4   latch          0.42   2      OUTN to OUTP
====== ============== ====== ====== ==============================

The total gate area is 16.9 um2 per cell. The nominal starving current I0 is
2.5 uA. At tt and 27 C the 15-stage ring then runs at 5.59 MHz and draws
12.3 uA from VDDA (ring only, bias branch excluded). The largest ring current
of the sweep is 18.7 uA at ff and 125 C with the sensing current (3.32 uA),
and 19.0 uA at 1.35 I0.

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
  by the node, and the drains of the four devices on the node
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

For the chosen sizes C is 20.0 fF, and the equation gives 4.44 MHz at 2 uA
for 15 stages. ngspice gives 4.56 MHz at tt and 27 C, a ratio of 0.97. The
test ``hand ring frequency against ngspice`` in ``tests/test_hand_ring.tcl``
fails when the two differ by more than a factor of 1.5.

3. Sweep
========

``benches/dcell_sweep.tcl`` (``make sweep``) builds its decks with
``ring::deck`` from ``benches/ring_deck.tcl``. Each deck holds a 15-stage ring
of the cell, an ideal current into a diode-connected NMOS of the XMNS size
(VBN), a copy of that NMOS into a diode-connected PMOS of the XMPS size (VBP),
EN at VDDA and ENB at 0 V. The bias runs from its own 3.3 V source, so the
reported current is the ring's own. An initial condition of +-0.2 V on the
first stage's outputs breaks the symmetry. The frequency is taken from the
rising zero crossings of v(p1) - v(n1), from rise 2 to rise 6. A ring that
does not reach rise 6 prints 0 and is run once more with a longer stop time.

Each corner is one ngspice start that loops over the six temperatures
(-40, 0, 27, 50, 100 and 125 C) and six currents. Five currents form the grid
0.75, 0.9, 1.0, 1.2 and 1.35 I0, and the sixth is the sensing current
I_sense = I0 T / 300 K of that temperature. Corners run in two parallel
workers, and the raw points and a summary are written to ``build/sweep/``.

The residual uses ideal currents. D = f(I_sense) / f(I_ref) is mapped to
temperature through its values at 0 and 100 C, and the residual is the
largest absolute difference between T_est and T over the six temperatures. The reference is first
constant (I_ref = I0) and then tilted, I_ref = I0 (1 + a (T - 300 K)), with
the one tilt a that gives the least residual at tt applied unchanged at the
other corners. The tilted reference frequency is interpolated in log-log
through the three grid points nearest to the current, and at tt the tilted
currents are also simulated directly to bound that interpolation (Section 6).

The sweep at reltol 1e-5 took 1,345 s of wall time in five parallel workers, and 1,203 to 1,345 s for each corner (36 transients). The figures of Sections 1 and 4 to 6 come from ``tclsh benches/dcell_sweep.tcl -jobs 5 -options ".option reltol=1e-5 trtol=1"`` at commit 1910b0a (``make sweep`` runs the same with two workers, and reltol 1e-5 is now its default). The own tilts and the gate of Section 6 come from the same points, analysed again by ``tclsh benches/dcell_sweep.tcl -reuse 1 -stepcheck 0`` at commit 99ec6ee. An earlier sweep at reltol 1e-4 (1,647 s on two cores) gave residuals within 0.07 C of these. The attempts of Section 7 came from the same script on copies of the cell, with ``-corners tt -grid "0.9 1.0 1.2" -i0 2e-6 -cell FILE`` at reltol 1e-4.

4. Step Check
=============

The transient runs with reltol = 1e-5, trtol = 1 and a largest step (tmax) of 4 ns. The local truncation error, not tmax, sets the step. Early probes with a step set by tmax alone converged only to first order, with the period moving 7% from 2 to 1 ns and 0.1% from 0.5 to 0.25 ns. The check at tt, 27 C and I0 gives the following changes of frequency (printed by the sweep).

============== ====================== ====== ============ ========== ============
Case           Options                tmax   f            Change     Run time
============== ====================== ====== ============ ========== ============
base           reltol=1e-5 trtol=1    4 ns   5.592860 MHz            16.1 s per us
tmax halved    reltol=1e-5 trtol=1    2 ns   5.592860 MHz 0          16.8 s per us
reltol tenth   reltol=1e-6 trtol=1    4 ns   5.593060 MHz +3.6e-5    31.4 s per us
============== ====================== ====== ============ ========== ============

Cutting the tolerance tenfold moves the frequency by 3.6e-5, within the 1e-4 criterion of plan Section 7.5. At reltol 1e-4 the same cut moved it by 2.7e-4, which is why the sweep runs at 1e-5. Halving trtol stops the run with a timestep too small just after the kick, so it is not in the table.

5. Exponent
===========

The exponent of f against I is the slope of a log-log fit over the five grid points at each temperature. The exponents are listed below.

====== ======== ======== ======== ======== ======== ========
Corner -40 C    0 C      27 C     50 C     100 C    125 C
====== ======== ======== ======== ======== ======== ========
tt     0.930    0.919    0.912    0.906    0.892    0.885
ss     0.935    0.930    0.922    0.916    0.902    0.894
ff     0.920    0.909    0.902    0.896    0.884    0.877
sf     0.914    0.899    0.889    0.882    0.866    0.858
fs     0.974    0.972    0.975    0.966    0.947    0.936
====== ======== ======== ======== ======== ======== ========

The exponent falls with temperature at every corner, by 0.04 to 0.06 from -40 to 125 C.

6. Residual After Trim
======================

The tilt fitted at tt is a = -5.05e-4 per kelvin, so the reference current falls by 8.3% from -40 to 125 C. The residual after the two-point trim at 0 and 100 C is given below for each corner.

========== ============ ============ ============ ======================================
Corner     f at 27 C    Constant     Tilted       Signed error with the tilt at -40, 27,
           and I0       reference    reference    50 and 125 C
========== ============ ============ ============ ======================================
tt         5.593 MHz    2.64 C       0.137 C      +0.137, -0.025, -0.009, -0.137
ss         5.406 MHz    2.52 C       0.277 C      +0.277, -0.038, -0.006, -0.236
ff         5.803 MHz    2.70 C       0.117 C      +0.071, -0.022, -0.003, -0.117
sf         6.061 MHz    3.64 C       0.793 C      -0.793, +0.320, +0.430, -0.621
fs         4.895 MHz    1.83 C       1.593 C      +1.593, -0.350, -0.235, -0.276
========== ============ ============ ============ ======================================

At tt the tilted currents were also simulated directly, which gave a residual of 0.147 C against 0.137 C from the interpolation, with an interpolation error of 2.3e-5 in frequency.

The aim of 0.3 C with the tt tilt is met at tt, ss and ff and missed at sf (0.79 C) and fs (1.59 C). The skewed corners move the exponent in opposite directions (sf lower, fs higher), so a tilt fitted at tt does not fit them. The tilt that each corner would need on its own, and the residual it leaves, are listed below.

====== ============ ===========
Corner Own tilt a   Residual
====== ============ ===========
tt     -5.05e-4/K   0.137 C
ss     -5.00e-4/K   0.252 C
ff     -5.10e-4/K   0.100 C
sf     -6.68e-4/K   0.093 C
fs     -3.49e-4/K   0.771 C
====== ============ ===========

One tilt per corner would therefore meet the aim everywhere except at fs, and the miss at sf comes from the spread of the needed tilt between corners. The sweep's gate takes the one common tilt that gives the least largest residual over the five corners. It is -4.30e-4 per kelvin and leaves 1.20 C at fs, so the gate fails against 0.3 C and ``make sweep`` exits non-zero.

7. Sizing Attempts
==================

Every attempt except G was swept at tt over the six temperatures with the
grid 0.9, 1.0 and 1.2 I0 plus the sensing point, at I0 = 2 uA and with rises
3 to 8, before the chosen sizes (B) were swept at every corner at
I0 = 2.5 uA. Sizes are W/L in um for the starving P and N, the enable P and
N, the inverter P and N, and the latch.

======== ================================================ ========= ========== ========== ========== ============ ==========
Attempt  Sizes                                            Gate area f at 2 uA  Exponent   Residual   Residual     Tilt a
                                                                    and 27 C              constant   with tilt    per K
======== ================================================ ========= ========== ========== ========== ============ ==========
A        2/2, 1/2; 2/0.5, 1/0.5; 2/0.5, 1/0.5; 0.42/1     12.2 um2  8.9 MHz    0.93 (1)   not swept  not swept
C        1/4, 0.5/4; 2/0.5, 1/0.5; 2/0.5, 1/0.5; 0.42/1   12.2 um2  8.61 MHz   0.94-0.89  3.08 C     0.154 C      -5.17e-4
D        8/2, 4/2; 2/0.5, 1/0.5; 2/0.5, 1/0.5; 0.42/1     30.2 um2  9.41 MHz   0.96-0.91  2.13 C     0.282 C      -4.33e-4
E        8/1, 4/1; 4/0.5, 2/0.5; 2/0.5, 1/0.5; 0.42/1     19.7 um2  10.36 MHz  0.99-0.94  2.46 C     0.408 C      -4.91e-4
F        8/2, 4/2; 4/0.5, 2/0.5; 4/0.5, 2/0.5; 0.42/2     36.4 um2  5.43 MHz   0.97-0.91  2.47 C     0.389 C      -5.12e-4
B        1/4, 0.5/4; 2/0.5, 1/0.5; 4/0.5, 2/0.5; 0.42/2   16.9 um2  4.56 MHz   0.93-0.89  2.62 C     0.067 C      -4.88e-4
B, ss    as B                                             16.9 um2             0.94-0.90  2.40 C     0.296 C (2)  tt tilt
G (3)    1/4, 1/4; rest as B                              18.9 um2             0.91-0.85  3.80 C     0.966 C (2)  tt tilt
======== ================================================ ========= ========== ========== ========== ============ ==========

Notes to the table:

1. From 1 and 2 uA at 27 C only, with a step set by a 1 ns tmax, which the
   step check showed to be too coarse (Section 4).
2. With the tilt fitted at tt.
3. At sf only, I0 = 2.5 uA, rises 4 to 8. The same cell measured from rise 2
   gave a wrong exponent of 0.66 at 125 C, because its start-up needs four
   periods at sf. With a tilt fitted at sf itself it leaves 0.024 C.

The wide starving devices of D, E and F (lower saturation voltage) raise the
exponent towards 1 but leave a larger residual with the tilt, because the
exponent still falls by about 0.045 over temperature, with more curvature.
The long narrow starving devices with strong inverters and a weak latch of B
gave the lowest residual with the tilt, and B was chosen.

8. Limits
=========

* The aim of 0.3 C is missed at sf (0.79 C) and fs (1.59 C) with the tt tilt, and at fs (1.20 C) with the best common tilt. A wider XMNS (attempt G) made sf worse. The topology is kept, and the ring term stays open in ``signoff/pending`` (``plan:budget:ring_nonlinearity``).
* The frequency is read from rise 2. The attempt G needed four periods to settle at sf, so a cell with a slower start needs ``-skip 4``.
* The residuals are for the schematic without layout parasitics, with ideal currents and with the bias mirror of Section 3.
