==============
Plan Changes
==============

1. Area of ltg_dcell
====================

The plan's area estimate (Section 4.5) gives each ``ltg_dcell`` 150 um2 at its DRC minimum. The sized and laid-out cell is 25.76 um by 8.16 um (56 sites by three ``unithd`` rows), or 210.2 um2, which is 40% over that line (run ``make views`` and ``signoff run signoff/lovtherm.toml``, figure ``ltg_dcell.area_um2``, commit 1a7b11e). The first sizing that was laid out was 255.2 um2, 70% over. The plan redraws its estimate when a cell exceeds its line by more than 20%, so the estimate is redrawn here.

The cell is larger than the estimate because the 1.0 um keep-out on each side and the two guard rings leave room for devices at most 1.0 um wide in three rows. The starving devices (PMOS W/L 2/2 and NMOS 1/2) are drawn as 1.0 um fingers with a dummy of the same size at each end, and the main inverters (3/0.5) as three fingers each. The starving groups take 7.6 um of the NMOS row and 9.4 um of the PMOS row.

The redrawn estimate is given below. The ``ltg_dcell`` line takes the measured area. The skewed ring stages take about 73 um2 each, the size of a 15-stage ring's stage with a weak device of L = 8 um found in the review of this change (finding PC-2). The lines not laid out yet take the plan's DRC-minimum estimates scaled by 1.40, the overrun of ``ltg_dcell`` over its own estimate, because they were drawn up the same way (finding PC-6). Routing, power and the outer keep-out stay at 25% of the sum of the parts.

+--------------------------------------------+-------+---------+-------------------+
| Part                                       | Count | Each    | Total             |
+============================================+=======+=========+===================+
| ltg_dcell in two 15-stage rings (measured) | 30    | 210 um2 | 6,310 um2         |
+--------------------------------------------+-------+---------+-------------------+
| skewed ring stages, two 15-stage rings     | 30    | 73 um2  | 2,190 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_sarray                                 | 2     | 1,820   | 3,640 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_ls and ltg_lsup                        | 10    | 63 um2  | 630 um2           |
+--------------------------------------------+-------+---------+-------------------+
| ltg_bias with mirror, pair, resistor array | 1     | 3,500   | 3,500 um2         |
+--------------------------------------------+-------+---------+-------------------+
| routing, power and the outer keep-out      |       | 25%     | 4,070 um2         |
+--------------------------------------------+-------+---------+-------------------+
| total                                      |       |         | 20,330 um2        |
+--------------------------------------------+-------+---------+-------------------+

The total is over the 20,000 um2 limit of the area row. With the plan's unscaled estimates it is 17,560 um2, so the result rests on how the unlaid lines come out, and no margin is claimed until they are laid out.

The plan's per-line redraw rule lets three lines each come in 19% over their estimates without a redraw, which adds about 1,300 um2. It is therefore replaced by a running total. ``hand/area.tcl`` sums the lines above, each at its measured area from the sign-off report once its cell is laid out and at its estimate before, adds the routing share, and reports the total against a redraw threshold of 18,000 um2 (run ``tclsh hand/area.tcl``, which exits non-zero over the threshold). Each line is counted at one level only. A block's measured area replaces its line once the block is laid out, the leaf cells inside it are not added, and the measured ``ltg_top`` alone counts once it exists (finding PC-9). The total stays in ``signoff/pending`` (``plan:budget:area_total``) while it is over the threshold, as it is now.

The following levers give area back, and each issue that lays out a part applies those that reach it.

1. The HV n-wells of abutting stages of one ring are on one net (VDDA) and may merge (plan Section 6.2). A stage whose n-well reaches its abutting edges inside a ring saves 28 inner boundaries x 2.0 um x 8.16 um, or about 570 um2 with the routing share, for the two temperature rings. This changes the cell rule of plan Section 6.2 for ring stages, so the layout check learns it with the ring.
2. ``ltg_dcell`` is resized only through the five-corner sweep and its gate (Section 2). A denser layout, for example four rows with wider fingers, keeps a dummy at each end of every row of each group as plan Section 6.3 asks, and each new layout enters the running total.
3. The skewed stages are sized from the process-window current first. A 15-stage NMOS-skew ring with a weak device of W/L 1/8 draws 54.7 uA at ff, -40 C, 3.6 V against the 45 uA line, and one of 0.5/8 draws 36.6 uA and runs at 24.5 MHz at tt, 27 C, with no change of area (finding PC-10). The weak device's W and L are the basis of the skewed line, and stage count is traded against area only after the current holds. The dummy rule of plan Section 6.3 covers matched groups. A skewed stage's weak device is matched to no other device, because its code is read against the corners and not against another ring, so the stages carry no dummies.
4. ``ltg_sarray``, ``ltg_bias`` and the shifters are laid out against their scaled lines above, and each of their issues reports its area in the running total before the next block is drawn.

2. Ring Term of the Accuracy Budget
===================================

The plan budgets 0.3 C for the ring's nonlinearity after the reference mix is set (Section 4.4). The first sizing of ``ltg_dcell`` that was swept at all five corners (attempt B of ``doc/dcell_sweep.rst``) left, with ideal currents and one reference tilt fitted at tt, 0.14 C at tt, 0.28 C at ss and 0.12 C at ff, but 0.79 C at sf and 1.59 C at fs. The fitted tilt was -5.0e-4 per kelvin, so the reference current falls with temperature, where the plan's single-ended probe had it rising.

The exponent of f against I falls with temperature at every corner (0.930 at -40 C to 0.885 at 125 C at tt for attempt B). A simple model, in which a stage's delay is the time a node takes to swing from its rail to the next stage's switching point V_x (near a thick-oxide threshold) and the overdrive above that threshold grows as n U_T ln I, gives an exponent of 1 - n U_T / V_x. It follows the measured trend but gives only about half of the deficit, so it is a guide and not a fit. In that model the skewed corners move V_x of one device type only, which agrees with sf and fs needing tilts of -6.7e-4 and -3.5e-4 per kelvin against -5.0e-4 at tt for attempt B. A sum of the plan's budget lines with that fs figure in place of 0.3 C is 2.29 C, over the 2.0 C limit. The mismatch line does not apply at the skewed corners, where no Monte Carlo is run, so such an fs figure of the accuracy row could come out near 1.9 C and pass narrowly while the ring term is five times its budget. Such a pass does not close the ring term.

One fixed reference mix cannot null the ring term at both sf and fs while the tilts these corners need differ by 3.2e-4 per kelvin, because each 1e-4 per kelvin of tilt error leaves about 0.56 C. The fix therefore belongs in the cell, at build step 1. The sweep carries a gate that fails when the residual with the tilt fitted at tt exceeds 0.3 C at any corner. It judges the tt tilt because plan Section 4.4 and build step 3 set the reference mix from runs at tt, and the best common tilt is printed beside it for comparison (finding PC-8). The cell was resized along the two levers that the attempts found (equal P and N widths of the main inverters, and starving devices at a lower saturation voltage for the same gate area). The needed tilts now lie within 0.9e-4 per kelvin, the worst residual with the tt tilt is 0.47 C at sf, and the best common tilt (-5.83e-4 per kelvin) leaves 0.41 C at sf (``tclsh benches/dcell_sweep.tcl -jobs 5``, commit 1a7b11e). The gate still fails, and the ring term stays open in ``signoff/pending`` (``plan:budget:ring_nonlinearity``). With 0.47 C in place of 0.3 C the budget lines sum to 1.17 C.

The budget so far assumes that the reference tilt is set exactly. In silicon it is set in units of a mirror or of a resistor string, and one unit of M in the PTAT branch moves the tilt by about 7.8e-4 / M per kelvin at a PTAT share of 0.2 (finding PC-7). Half a step is then 0.55 C with units of four and 0.27 C with units of eight, which would take the sum to 1.72 C or more. A budget line of 0.1 C is therefore added for the tilt step, which needs a step of at most 0.36e-4 per kelvin. The tilt is tuned by the series count of the ``ltg_rarray`` CTAT resistor, while the PTAT mirror keeps its coarse units so that the PTAT-mix fault stays visible. This line waits for ``ltg_bias`` (``plan:budget:tilt_step``).

The sweep is a build-step run outside CI, because one five-corner sweep costs about 140 core-minutes at reltol 1e-5, more than the whole sign-off budget of plan Section 7.5 (finding PC-11). Its figures are recorded with their command and commit, and ``make sweep`` runs it with two workers.

The falling reference also changes the PTAT-mix fault of plan Section 7.6. A tilt near -5e-4 per kelvin needs a PTAT share of about 0.2 to 0.4 of the reference current, and with that share one unit of four leaves about 1.1 to 2.1 C and one unit of eight about 0.55 to 1.1 C, by the review's estimate. The fault's hand equation is redone with the real share before the fault is relied on, and a fault that the real design does not fail stays listed as a miss.

3. Area of the Power-Down State
===============================

The power-down devices of ``ltg_dcell`` and their matching off loads (design review DR-20, ``doc/dcell.rst`` Section 2) widen the cell from 25.76 to 28.06 um (56 to 61 sites), or from 210.2 to 229.0 um2, and ``ltg_ring`` from 3,153.0 to 3,434.5 um2 (``signoff run signoff/lovtherm.toml``, commit b4f8dfc). The running total of Section 1 takes the measured cell and rises from 20,330 to 21,036 um2 (``tclsh hand/area.tcl build/signoff/lovtherm/report.json`` on that run), 3,036 um2 over the redraw threshold and 1,036 um2 over the area limit. ``plan:budget:area_total`` stays in ``signoff/pending`` with the new figure. The levers of Section 1 are unchanged. The four devices are of the least width (0.42 um) at the 0.8 um length that power-down leakage asks (plan Section 4.3), and they share one diffusion with the latch in each row, so the cell gives no smaller form of them.

4. Ring Blocks of Tiles
=======================

Inside ``ltg_ring`` and ``ltg_ring7`` every stage is now a tile (plan Sections 4.5, 6.2 and 6.3, design review DR-30). The tile is the second form of ``ltg_dcell`` that the cell's generator draws from the same schematic subcircuit. It is 24.38 um wide (53 sites), against 28.06 um (61 sites) for the standalone cell, which keeps its keep-out, rings and committed LEF. The tile has no LEF and is never placed alone. The ring closes both guard rings in a closing end 1.84 um (4 sites) wide at each of its ends. The sizes are given below (``signoff run signoff/lovtherm.toml``, commit 29c05bf before and commit f8b568b after).

=========== ======================= ============= ======================= =============
Cell        Size before (um)        Area (um2)    Size after (um)         Area (um2)
=========== ======================= ============= ======================= =============
ltg_ring    420.90 x 8.16           3,434.5       369.38 x 8.16           3,014.1
ltg_ring7   196.42 x 8.16           1,602.8       174.34 x 8.16           1,422.6
=========== ======================= ============= ======================= =============

The running total now takes the two temperature rings as measured ``ltg_ring`` blocks in place of 30 measured stages, and falls from 21,036 to 19,985 um2 (``tclsh hand/area.tcl build/signoff/lovtherm/report.json`` on the run of commit f8b568b). It is under the 20,000 um2 area limit by 15 um2 and still 1,985 um2 over the 18,000 um2 redraw threshold, so ``plan:budget:area_total`` stays in ``signoff/pending``.

The next lever is the stacked pair of ``ltg_tcore`` (plan Section 4.5, review finding R3-1). The ring's bottom edge is drawn for it, and two rings stacked mirrored about their shared p+ bar take 13.72 um instead of 16.32 um, which gives back 2.60 um x 369.38 um, or 960 um2, and about 1,200 um2 with the routing share. That would bring the total to about 18,785 um2, still over the threshold. The pair is 0.12 um over five rows, so the saving holds only if ``ltg_tcore`` shares the pair's last row with the bias core (finding TR-1). It enters the total when ``ltg_tcore`` is measured. After it come the tiled skewed rings of ``ltg_pmon`` and a denser stage (lever 2 of Section 1).

The ring blocks depart from the plan as follows.

* Plan Section 6.1 puts the VSS and VDDA rails at the bottom and top edges so that cells of one row abut. In a ring block the VSS rail lies on the bottom p+ bar (met1 from 1.12 to 1.48 um above the bottom edge, symmetric about the bar's centre line at 1.30 um, with contacts to the bar at most 2.5 um apart and its pin on the met1 track at 1.19 um), and the 1.0 um band below the bar holds nothing, so that a second ring stacked mirrored about that line shares the bar. A ring block therefore joins no neighbour's VSS by abutment, and the block that places it straps VSS itself. The layout check accepts such a rail only for VSS in a block of tiled instances (finding TR-4).
* All four buses of the tile run under the VDDA rail (VBP, ENB, EN and VBN from the lowest up), and the VDDA rail is met1 from 7.92 um to the top edge, 0.24 um wide, so that the via pads on the top bus keep the met1 space.
* Plan Section 6.2 excepts the tiles of a ring block from the side keep-out. The tile also draws its n-well 0.33 um past each side edge, so that a tile alone passes DRC and the neighbour's well or the closing end covers the overlap. The ring block keeps 1.0 um at all four edges.
* Plan Section 6.3 closes each ring around the whole row. The closing end carries each ring's side bar at 1.33 um from the block's end, the bar stubs to the first tile, and one contact or strap to each rail. The bottom p+ bar is thickened to 0.47 um where no NMOS lies beside it (finding DR-39).
* The feedback wiring keeps a VSS shield alone on the mirror line and takes nine steps of 0.64 um above it (finding DR-40). The top step's via3 pads reach 0.1 um into the top keep-out band, which holds no n-well there.
* Plan Section 6.4 gains two rules: a VSS rail that lies on its ring's long bar over the ring's whole length stands for a rail at the edge, and at an edge that no rail reaches the nearest n-well or HVI lies less than one row beyond the keep-out (finding TR-3).
* The ring bench runs at reltol 1e-4 instead of 1e-3 (finding DR-42).

The ring bench, the layout check, the placement test of the ring and the stacked pair were run again on the tiled blocks, and every ring row is met at every corner and current (``doc/ring.rst``).
