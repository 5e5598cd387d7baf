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

The off current of one finger of each size that the schematics draw is simulated by ``hand/leakage_table.tcl`` (``make leakage-table``, about 10 s) at sf, 125 C and 3.6 V, gate on source and the full supply across the channel, in the combined continuous models and in the kit's original models (``sky130.lib.spice``, section sf). The sf corner has the lowest NMOS threshold of the five. The generated table is ``hand/leakage_table.txt``. The NMOS rows are given below.

===================== =============== ===============
NMOS finger (um)      Combined (nA)   Original (nA)
===================== =============== ===============
w = 1, l = 0.5        2.461           5.605
w = 0.42, l = 0.8     0.221           0.175
w = 1, l = 2          0.040           0.038
w = 0.42, l = 2       0.035           0.031
===================== =============== ===============

Every PMOS finger of these sizes leaks 3.6 to 5.7 pA at sf. At fs a PMOS finger of w = 1, l = 0.5 um leaks 0.11 nA in the combined models (one run of the same deck at fs, not part of the table). The two model sets differ by a factor of 2.3 at l = 0.5 um and agree within 25% at 0.8 um and longer. The 5.6 nA per um at minimum length that the plan quotes is the original models' figure, and the combined models give 2.5 nA.

3. Results
==========

The inventory gives the currents below at sf, 125 C and VDDA 3.6 V (run ``tclsh hand/leakage.tcl``, commit 15f7445).

=========== ======== =============== =============== ================ ================
Cell        Devices  Power-down,     Power-down,     Running, into    Running, into
                     combined (nA)   original (nA)   starved nets,    starved nets,
                                                     combined (nA)    original (nA)
=========== ======== =============== =============== ================ ================
ltg_dcell   16       7.66            17.04           0.449            0.357
ltg_ring    240      117.40          261.23          6.73             5.36
ltg_ring7   112      56.11           124.90          3.14             2.50
=========== ======== =============== =============== ================ ================

The standalone ``ltg_dcell`` is taken with the inputs of an inner ring stage (INP high and INN low in power-down). The running leakage of a stage, 0.45 nA, is the four long power-down devices and their loads (XMPC, XMNC, XMPD, XMND). It is split equally between OUTP and OUTN, and is under 4e-4 of the 1.2 uA or more that starves each stage at 125 C.

Two simulations check the power-down figure of ``ltg_ring`` at this point. The ring bench's operating point of the extracted ring in power-down reads 116.25 nA in the combined models (row ``ring_powerdown_current_high`` at sf, 125 C in ``signoff run signoff/lovtherm.toml``, commit 7d03ecf), 1.0% under the inventory. The same operating point in the original models reads 257.2 nA (own test ``leakage inventory: ltg_ring within 10% of the extracted ring in the original models``, commit 15f7445), 1.6% under it. Both tests hold the ratio within 10%. The table's currents are those of the supply of each lone finger, the schematic states no drain areas, and the close agreement shows that the channel leakage of the NMOS dominates.

The running figure is checked the same way. An operating point of the ``ltg_dcell`` schematic with the enables on, each held-off device in turn across the full supply (OUTP at VDDA and OUTN at 0 V, then the reverse), gives 0.432 nA for the drain currents of the four devices, 4% under the inventory's 0.449 nA (own test ``leakage inventory: ltg_dcell running figure within 10% of its devices in an operating point``). About half the difference is the NMOS, whose drain current is 2% under the supply current of the lone finger in the table, and half the PMOS, whose drain current is 0.17 pA against the 3.8 pA that the table takes from its supply.

4. Share of the Macro
=====================

The temperature core holds two ``ltg_ring`` blocks. Together they take 235 nA in the combined models, which is 23% of the 1 uA limit and 52% of the 450 nA aim, and 522 nA in the original models, 52% of the 1 uA limit. The bias core, the skewed rings, the samplers and the shifters are not built yet. If a skewed stage leaks like a delay-cell stage, the 30 stages of the two skewed rings would take another 235 nA, and the macro would stand at the aim before its bias core and shifters are counted.

5. Findings
===========

The inventory fails six devices of ``ltg_dcell``, all at L = 0.5 um, which stand in ``signoff/pending`` (design review DR-36).

* In power-down OUTP is held at VDDA and OUTN at VSS. The inverter whose input is high joins its virtual rail to its own output, so the other inverter's NMOS (XMN2 on an inner stage) stands alone between OUTP and that virtual rail at VSS, with the full supply across three fingers. It gives 7.4 nA of the stage's 7.7 nA, and 111 nA of the ring's 117 nA. The PMOS side (XMP1) is the same path through vtop, small at sf and larger at fs.
* The stage after the crossed wrap-around has its inputs swapped, so XMN1 and XMP2 take those places there, and its enable switches XMNE and XMPE hold the pulled-up vbot (and the pulled-down vtop) off from the starving nets. Pulling VBN to VSS and VBP to VDDA in power-down would not guard them, because the latch joins nbot to OUTN and ptop to OUTP.

These paths are the reason why the original models give 261 nA for one ring, over the ring's own 200 nA row. Either fix removes most of the ring's power-down current: main inverter devices of L = 0.8 um (about 10 nA a ring from 0.23 nA a finger, at a cost in frequency and area), or one enable switch of L = 0.8 um for each inverter in place of the shared one (two more devices a stage). Both change the stage's timing, its layout and the tiles of the ring repair, so they wait for a redesign of the stage.

The planted change of the design review (the four power-down devices at L = 0.5 um, ``tests/faults/dcell_pd_short.patch``) gives four new findings, XMPC, XMNC, XMPD and XMND, each held off while running between a rail and an output, and ``make leakage`` fails (own test ``leakage inventory: the shortened power-down devices fail``).

6. Limits of the Inventory
==========================

The inventory judges the schematics, not the extracted layout. It holds the bias lines on in power-down. A bias line on a channel, a gate that stays unknown in power-down, or on devices that join VDDA to VSS are errors, so ``ltg_bias`` will need its own power-down levels in the inventory. Every cell must have a power-down state in ``hand/leakage.tcl``, and a finger size missing from the table fails until ``make leakage-table`` is run.
