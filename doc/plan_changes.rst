==============
Plan Changes
==============

1. Area of ltg_dcell
====================

The plan's area estimate (Section 4.5) gives each ``ltg_dcell`` 150 um2 at its DRC minimum. The sized and laid-out cell is 25.76 um by 8.16 um (56 sites by three ``unithd`` rows), or 210.2 um2, which is 40% over that line (run ``make views`` and ``signoff run signoff/lovtherm.toml``, figure ``ltg_dcell.area_um2``, commit 1a7b11e). The first sizing that was laid out was 255.2 um2, 70% over. The plan redraws its estimate when a cell exceeds its line by more than 20%, so the estimate is redrawn here.

The cell is larger than the estimate because the 1.0 um keep-out on each side and the two guard rings leave room for devices at most 1.0 um wide in three rows. The starving devices (PMOS W/L 2/2 and NMOS 1/2) are drawn as 1.0 um fingers with a dummy of the same size at each end, and the main inverters (3/0.5) as three fingers each. The starving groups take 7.6 um of the NMOS row and 9.4 um of the PMOS row.

The redrawn estimate is given below. The ``ltg_dcell`` line takes the measured area, and the skewed ring stages take about 73 um2 each, the size of a 15-stage ring's stage with a weak device of L = 8 um found in the review of this change (finding PC-2), in place of the plan's 60 um2. Routing, power and the outer keep-out stay at 25% of the sum of the parts.

+--------------------------------------------+-------+---------+-------------------+
| Part                                       | Count | Each    | Total             |
+============================================+=======+=========+===================+
| ltg_dcell in two 15-stage rings            | 30    | 210 um2 | 6,310 um2         |
+--------------------------------------------+-------+---------+-------------------+
| skewed ring stages, two 15-stage rings     | 30    | 73 um2  | 2,190 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_sarray                                 | 2     | 1,300   | 2,600 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_ls and ltg_lsup                        | 10    | 45 um2  | 450 um2           |
+--------------------------------------------+-------+---------+-------------------+
| ltg_bias with mirror, pair, resistor array | 1     | 2,500   | 2,500 um2         |
+--------------------------------------------+-------+---------+-------------------+
| routing, power and the outer keep-out      |       | 25%     | 3,510 um2         |
+--------------------------------------------+-------+---------+-------------------+
| total                                      |       |         | 17,560 um2        |
+--------------------------------------------+-------+---------+-------------------+

The total is 12% under the 20,000 um2 limit of the area row. With the first sizing it was 19,250 um2, 4% under, which is less than the growth that the plan's per-line redraw rule lets through (three lines each 19% over their estimate add about 1,300 um2). The per-line rule is therefore replaced by a running total. ``hand/area.tcl`` sums the parts, each at its measured area from the sign-off report where a cell is laid out and at its estimate elsewhere, adds the routing share, and reports the total against a redraw threshold of 18,000 um2 (run ``tclsh hand/area.tcl``, which exits non-zero over the threshold). The plan is redrawn whenever the running total passes that threshold, and the total is listed in ``signoff/pending`` while it does. At 17,560 um2 it is under the threshold now, by 440 um2.

The redraw sets the following rules, in build order.

1. ``ltg_dcell`` is resized only through the five-corner sweep and its gate (Section 2), and each new sizing is laid out and entered in the running total, because it moves the area again. A denser layout, for example a four-row cell with wider fingers, keeps a dummy at each end of every row of each group as plan Section 6.3 asks.
2. ``ltg_ring`` lets the HV n-wells of abutting stages merge, since they are on one net (plan Section 6.2). Each issue that lays out a ring reports its area against 15 x 210.2 um2 x 1.25 = 3,940 um2 a ring.
3. ``ltg_nskew`` and ``ltg_pskew`` are sized and laid out before their line is relied on, and the skewed line is redrawn from their measured area. The dummy rule of plan Section 6.3 covers matched groups. A skewed stage's weak device is matched to no other device, because its code is read against the corners and not against another ring, so the stages carry no dummies. Where a stage would not fit, the stage count is traded against L, and the process bench's separation figure judges that trade.

2. Ring Term of the Accuracy Budget
===================================

The plan budgets 0.3 C for the ring's nonlinearity after the reference mix is set (Section 4.4). The first sizing of ``ltg_dcell`` that was swept at all five corners (attempt B of ``doc/dcell_sweep.rst``) left, with ideal currents and one reference tilt fitted at tt, 0.14 C at tt, 0.28 C at ss and 0.12 C at ff, but 0.79 C at sf and 1.59 C at fs. The fitted tilt was -5.0e-4 per kelvin, so the reference current falls with temperature, where the plan's single-ended probe had it rising.

The exponent of f against I falls with temperature at every corner (0.930 at -40 C to 0.885 at 125 C at tt for attempt B). A simple model, in which a stage's delay is the time a node takes to swing from its rail to the next stage's switching point V_x (near a thick-oxide threshold) and the overdrive above that threshold grows as n U_T ln I, gives an exponent of 1 - n U_T / V_x. It follows the measured trend but gives only about half of the deficit, so it is a guide and not a fit. In that model the skewed corners move V_x of one device type only, which agrees with sf and fs needing tilts of -6.7e-4 and -3.5e-4 per kelvin against -5.0e-4 at tt for attempt B. A sum of the plan's budget lines with that fs figure in place of 0.3 C is 2.29 C, over the 2.0 C limit. The mismatch line does not apply at the skewed corners, where no Monte Carlo is run, so such an fs figure of the accuracy row could come out near 1.9 C and pass narrowly while the ring term is five times its budget. Such a pass does not close the ring term.

One fixed reference mix cannot null the ring term at both sf and fs while the tilts these corners need differ by 3.2e-4 per kelvin, because each 1e-4 per kelvin of tilt error leaves about 0.56 C. The fix therefore belongs in the cell, at build step 1. The sweep carries a gate that fails when the residual with the best common tilt exceeds 0.3 C at any corner. The cell was resized along the two levers that the attempts found (equal P and N widths of the main inverters, and starving devices at a lower saturation voltage for the same gate area). The needed tilts now lie within 0.9e-4 per kelvin, the worst residual with the tt tilt is 0.47 C at sf, and the best common tilt (-5.83e-4 per kelvin) leaves 0.41 C at sf (``tclsh benches/dcell_sweep.tcl -jobs 5``, commit 1a7b11e). The gate still fails, and the ring term stays open in ``signoff/pending`` (``plan:budget:ring_nonlinearity``). With 0.47 C in place of 0.3 C the budget lines sum to 1.17 C.

The falling reference also changes the PTAT-mix fault of plan Section 7.6. A tilt near -5e-4 per kelvin needs a PTAT share of about 0.2 to 0.4 of the reference current, and with that share one unit of four leaves about 1.1 to 2.1 C and one unit of eight about 0.55 to 1.1 C, by the review's estimate. The fault's hand equation is redone with the real share before the fault is relied on, and a fault that the real design does not fail stays listed as a miss.
