=====================================
Power-Down and Starved-Node Leakage
=====================================

1. Design
=========

The macro must draw at most 1 uA from VDDA in power-down at 125 C, and its design aims at about 450 nA in the combined continuous models, so that it stays under 1 uA in the kit's original models too. Every device that holds VDDA off in power-down must therefore be at least 0.8 um long, or sit in series with a long device that is off in power-down. A device that is held off while the rings run and joins a starved net to a rail obeys the same rule, because its leakage adds to the starving current and grows with temperature.

``hand/leakage.tcl`` is the leakage inventory. It reads every cell's schematic with the project's schematic reader, flattens it through its instances, and judges each cell in two states.

* **Power-down.** EN is low and ENB high. The bias lines VBN and VBP hold their starving devices on, as the ring bench holds them, which is the worse case for the ring. Starting from the rails and the port levels, every device whose gate level is known is turned on or off, and the channels of the on devices join nets into groups, until nothing changes. A group joined to VDDA is high and one joined to VSS is low. Every off device between a high and a low group, directly or through floating groups, holds VDDA off.
* **Running.** EN is high, ENB low and the bias lines on. A device whose gate sits on an enable or a rail at its off level is held off. It leaks into a starved net when its channel joins a rail to a net that a switching device touches.

A device shorter than 0.8 um on a path of short devices between the two groups, or between a rail and a starved net, is a finding. Each finding must stand in ``signoff/pending`` as a row ``plan:leakage:CELL:DEVICE``, and each such row must have its finding, so ``make leakage`` fails a new short device and a row that no longer applies. ``make test`` runs it.

The power-down current of a cell is the largest current that can flow from the high to the low groups through the off devices, each able to carry its off current with the full supply across it. Series devices through a floating net thus count once, at the weaker device, and parallel paths add. This is an upper bound, because a device in a stack sees less than the full supply. The running figure is the sum of the off currents of the held-off devices between a rail and a starved net.

2. Off Currents
===============

The off current of one finger of each size that the schematics draw is simulated by ``hand/leakage_table.tcl`` (``make leakage-table``, about 1.5 minutes) at sf, ff and fs, 125 C and 3.6 V, gate on source and the full supply across the channel. Each corner is run in the combined continuous models and in the kit's original models (``sky130.lib.spice``, section of the same name). The generated table ``hand/leakage_table.txt`` holds one ``point`` line for each corner, followed by that corner's rows. The NMOS fingers leak most at sf and the PMOS fingers most at fs. Every row is given below in pA (run ``tclsh hand/leakage_table.tcl``, commit 7250538).

====================== ======== ======== ======== ======== ======== ========
Finger (um)            sf,      sf,      ff,      ff,      fs,      fs,
                       combined original combined original combined original
====================== ======== ======== ======== ======== ======== ========
NMOS w = 1, l = 0.8    230      217      119      149      20.3     20.9
NMOS w = 0.42, l = 0.8 221      175      99.1     114      12.2     16.1
NMOS w = 1, l = 2      39.6     38.2     23.9     28.5     6.66     6.97
NMOS w = 0.42, l = 2   34.7     30.9     18.7     22.2     5.00     5.43
PMOS w = 1, l = 0.5    5.69     4.06     55.3     119      110      270
PMOS w = 0.42, l = 0.8 3.78     3.63     6.40     12.3     9.86     24.7
PMOS w = 1, l = 2      3.66     3.65     3.98     4.18     4.41     4.57
PMOS w = 0.42, l = 2   3.62     3.62     3.80     3.77     3.88     3.88
====================== ======== ======== ======== ======== ======== ========

The two model sets agree within a third for every NMOS finger. The PMOS finger of w = 1, l = 0.5 um, which the main inverters and the PMOS enable switch still draw, leaks 19 times more at fs than at sf in the combined models and 67 times more in the original models, where it leaks 2.2 times the combined figure at ff and 2.4 times at fs. The 5.6 nA per um at minimum length that the plan quotes is the original models' figure for an NMOS finger of l = 0.5 um at sf (the combined models give 2.5 nA). No NMOS finger of that length is drawn since the stage's main NMOS and NMOS enable switch were drawn at 0.8 um.

3. Results
==========

The inventory gives the currents below at 125 C and VDDA 3.6 V (run ``tclsh hand/leakage.tcl``, commit 7250538). ``ltg_dcell`` has 16 devices, ``ltg_ring`` 240 and ``ltg_ring7`` 112.

=========== ====== =============== =============== ================ ================
Cell        Corner Power-down,     Power-down,     Running, into    Running, into
                   combined (nA)   original (nA)   starved nets,    starved nets,
                                                   combined (nA)    original (nA)
=========== ====== =============== =============== ================ ================
ltg_dcell   sf     0.97            0.88            0.449            0.357
ltg_dcell   ff     0.65            0.96            0.211            0.253
ltg_dcell   fs     0.42            0.92            0.044            0.081
ltg_ring    sf     14.77           13.36           6.731            5.357
ltg_ring    ff     10.01           14.73           3.164            3.789
ltg_ring    fs     6.59            14.40           0.662            1.222
ltg_ring7   sf     7.02            6.35            3.141            2.500
ltg_ring7   ff     4.80            7.08            1.477            1.768
ltg_ring7   fs     3.20            7.02            0.309            0.570
=========== ====== =============== =============== ================ ================

The inventory also prints the worst corner of each figure, which is given below with the corner in parentheses.

=========== =============== =============== ================ ================
Cell        Power-down,     Power-down,     Running,         Running,
            combined (nA)   original (nA)   combined (nA)    original (nA)
=========== =============== =============== ================ ================
ltg_dcell   0.97 (sf)       0.96 (ff)       0.449 (sf)       0.357 (sf)
ltg_ring    14.77 (sf)      14.73 (ff)      6.731 (sf)       5.357 (sf)
ltg_ring7   7.02 (sf)       7.08 (ff)       3.141 (sf)       2.500 (sf)
=========== =============== =============== ================ ================

``make leakage`` fails when the power-down current of ``ltg_ring`` exceeds 25 nA at any of the three corners in either model set. The largest is 14.77 nA, at sf in the combined models, 41% under that ceiling. Run with the table's PMOS rows set to zero, the inventory still gives 14.4 nA at sf, so the NMOS fingers carry nearly all of it there. Run with the NMOS rows set to zero, it gives 5.4 of the 6.6 nA at fs in the combined models and 13.1 of the 14.4 nA in the original models, which is the path of the three short PMOS devices that remain (XMP1, XMP2 and XMPE). The original models therefore give 13.4 to 14.7 nA at every corner.

The standalone ``ltg_dcell`` is taken with the inputs of an inner ring stage (INP high and INN low in power-down). The running leakage of a stage, 0.45 nA at sf, is the four long power-down devices and their loads (XMPC, XMNC, XMPD, XMND). It is split equally between OUTP and OUTN, and is under 4e-4 of the 1.2 uA or more that starves each stage at 125 C.

Two simulations check the power-down figure of ``ltg_ring``. The ring bench's operating point of the extracted ring in power-down, with ENB and the bias supply raised with VDDA to 3.6 V, reads the currents below in the combined models (row ``ring_powerdown_current_high`` at 125 C in ``signoff run signoff/lovtherm.toml``, commit ebea52d).

====== ============ ================ ====================
Corner Bench (nA)   Inventory (nA)   Inventory over bench
====== ============ ================ ====================
sf     14.95        14.77            0.988
ff     10.15        10.01            0.986
fs     6.68         6.59             0.986
====== ============ ================ ====================

Own tests hold each ratio within 10% (``leakage inventory: ltg_ring within 10% of the ring bench at sf, 125 C, 3.6 V`` and the same at ff and fs). The same operating point in the original models reads 13.54 nA at sf, and the inventory is 1.3% under it (own test ``leakage inventory: ltg_ring within 10% of the extracted ring in the original models``). One run of that deck at ff and fs, not part of the tests, reads 14.76 nA and 14.26 nA, within 1% of the inventory. The table's currents are those of the supply of each lone finger, the schematic states no drain areas, and the close agreement shows that channel leakage dominates at every corner.

Note that ENB must follow VDDA in power-down. With ENB left at 3.3 V under a VDDA of 3.6 V, the PMOS enable switches sit 0.3 V from their off level, and the same operating point in the combined models reads 15.36 nA at sf, 19.14 nA at ff and 24.86 nA at fs (one run of that deck, not part of the tests), 3.8 times the inventory at fs. The inventory takes ENB at VDDA.

The running figure is checked the same way at sf. An operating point of the ``ltg_dcell`` schematic with the enables on, each held-off device in turn across the full supply (OUTP at VDDA and OUTN at 0 V, then the reverse), gives 0.432 nA for the drain currents of the four devices, 4% under the inventory's 0.449 nA (own test ``leakage inventory: ltg_dcell running figure within 10% of its devices in an operating point``). About half the difference is the NMOS, whose drain current is 2% under the supply current of the lone finger in the table, and half the PMOS, whose drain current is 0.17 pA against the 3.8 pA that the table takes from its supply.

4. Share of the Macro
=====================

The temperature core holds two ``ltg_ring`` blocks. At the worst corner of each model set they take 29.5 nA together in the combined models (sf) and 29.5 nA in the original models (ff), which is 3% of the 1 uA limit and 7% of the 450 nA aim. Before the main NMOS was lengthened they took 235 nA in the combined models and 522 nA in the original ones (commit 15f7445). The bias core, the skewed rings, the samplers and the shifters are not built yet. If a skewed stage leaks like a delay-cell stage, the 30 stages of the two skewed rings would take another 30 nA.

5. Findings
===========

In power-down OUTP is held at VDDA and OUTN at VSS. The inverter whose input is high joins its virtual rail to its own output, so the other inverter's NMOS (XMN2 on an inner stage) stands alone between OUTP and that virtual rail at VSS, with the full supply across three fingers. At L = 0.5 um this path gave 7.4 nA of the stage's 7.7 nA and 111 nA of the ring's 117 nA at sf in the combined models, and the original models gave 261 nA for one ring (design review DR-36 and the plan's finding R5-8). The stage after the crossed wrap-around has its inputs swapped, so XMN1 takes that place there, and its NMOS enable switch XMNE holds the pulled-up vbot off from nbot. XMN1, XMN2 and XMNE are now 0.8 um long, and the ring's power-down figure fell to the 14.77 nA of Section 3.

Three findings remain, all PMOS devices at L = 0.5 um, and stand in ``signoff/pending``. XMP1 is the PMOS counterpart of XMN2 through vtop, and XMP2 and the PMOS enable switch XMPE take the same places on the stage after the wrap-around. They carry little at sf and ff, but 5.4 of the ring's 6.6 nA at fs in the combined models and 13.1 of 14.4 nA in the original ones. Drawing the three at 0.8 um widens the tile from 24.38 to 26.68 um and ``ltg_ring`` from 3,014.1 to 3,295.7 um2 (one ``make views`` of a copy with those lengths), about 700 um2 more in the running area total, and a schematic ring with all four main devices at 0.8 um ran 21% slower than the stage as built, against 13% for the NMOS alone (the plan's finding R5-8). The ring stays under its 25 nA ceiling at every corner in both sets without them, so they stay at 0.5 um with their rows.

The planted change of the design review (the four power-down devices at L = 0.5 um, ``tests/faults/dcell_pd_short.patch``) gives four new findings, XMPC, XMNC, XMPD and XMND, each held off while running between a rail and an output, and ``make leakage`` fails (own test ``leakage inventory: the shortened power-down devices fail``).

6. Limits of the Inventory
==========================

The inventory judges the schematics, not the extracted layout. It holds the bias lines on in power-down. A bias line on a channel, a gate that stays unknown in power-down, or on devices that join VDDA to VSS are errors, so ``ltg_bias`` will need its own power-down levels in the inventory. Every cell must have a power-down state in ``hand/leakage.tcl``, and a finger size missing from the table fails until ``make leakage-table`` is run.
