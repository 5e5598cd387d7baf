==============
Plan Changes
==============

1. Area of ltg_dcell
====================

The plan's area estimate (Section 4.5) gives each ``ltg_dcell`` 150 um2 at its DRC minimum. The sized and laid-out cell is 31.28 um by 8.16 um (68 sites by three ``unithd`` rows), or 255.2 um2, which is 70% over that line (run ``make views`` and ``signoff run signoff/lovtherm.toml``, figure ``ltg_dcell.area_um2``). The plan redraws its estimate when a cell exceeds its line by more than 20%, so the estimate is redrawn here.

The cell is larger than the estimate for two reasons. The linear f(I) of plan Section 4.4 needs long starving devices (PMOS W/L 1/4 and NMOS 0.5/4, each with a dummy of the same size at both ends) and wide inner devices (main inverters PMOS 4/0.5 and NMOS 2/0.5). The 1.0 um keep-out on each side and the two guard rings leave room for devices at most 1.0 um wide in three rows, so the main inverters are drawn as four and two fingers. The three starving devices of each row (one active, two dummies) take about 14 um of the 31.28 um width.

The redrawn estimate is given below. The ``ltg_dcell`` line takes the measured area, and the skewed ring stages take about 73 um2 each, the size of a 15-stage ring's stage with a weak device of L = 8 um found in the review of this change (finding PC-2), in place of the plan's 60 um2. Routing, power and the outer keep-out stay at 25% of the sum of the parts.

+--------------------------------------------+-------+---------+-------------------+
| Part                                       | Count | Each    | Total             |
+============================================+=======+=========+===================+
| ltg_dcell in two 15-stage rings            | 30    | 255 um2 | 7,660 um2         |
+--------------------------------------------+-------+---------+-------------------+
| skewed ring stages, two 15-stage rings     | 30    | 73 um2  | 2,190 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_sarray                                 | 2     | 1,300   | 2,600 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_ls and ltg_lsup                        | 10    | 45 um2  | 450 um2           |
+--------------------------------------------+-------+---------+-------------------+
| ltg_bias with mirror, pair, resistor array | 1     | 2,500   | 2,500 um2         |
+--------------------------------------------+-------+---------+-------------------+
| routing, power and the outer keep-out      |       | 25%     | 3,850 um2         |
+--------------------------------------------+-------+---------+-------------------+
| total                                      |       |         | 19,250 um2        |
+--------------------------------------------+-------+---------+-------------------+

The total is 4% under the 20,000 um2 limit of the area row, which is less than the growth that the plan's per-line redraw rule lets through (three lines each 19% over their estimate add about 1,300 um2). The per-line rule is therefore replaced by a running total. ``hand/area.tcl`` sums the parts, each at its measured area from the sign-off report where a cell is laid out and at its estimate elsewhere, adds the routing share, and reports the total against a redraw threshold of 18,000 um2 (run ``tclsh hand/area.tcl``, which exits non-zero over the threshold). The plan is redrawn whenever the running total passes that threshold, and the total stays open in ``signoff/pending`` (``plan:budget:area_total``) while it does. At 19,250 um2 it does now.

The redraw sets the following rules, in build order.

1. ``ltg_dcell`` is laid out again only after the five-corner sweep has passed its gate (Section 2), because a new sizing moves its area again. That layout aims at 200 um2 or less, by drawing the long starving devices with their channel along the height of a four-row cell, with a dummy at each end of every row of each group as plan Section 6.3 asks.
2. ``ltg_ring`` lets the HV n-wells of abutting stages merge, since they are on one net (plan Section 6.2). Each issue that lays out a ring reports its area against 15 x 255 um2 x 1.25 = 4,785 um2 a ring.
3. ``ltg_nskew`` and ``ltg_pskew`` are sized and laid out before their line is relied on, and the skewed line is redrawn from their measured area. The dummy rule of plan Section 6.3 covers matched groups. A skewed stage's weak device is matched to no other device, because its code is read against the corners and not against another ring, so the stages carry no dummies. Where a stage would not fit, the stage count is traded against L, and the process bench's separation figure judges that trade.

2. Ring Term of the Accuracy Budget
===================================

The plan budgets 0.3 C for the ring's nonlinearity after the reference mix is set (Section 4.4). The five-corner sweep of ``ltg_dcell`` with ideal currents (``make sweep``, ``doc/dcell_sweep.rst``) leaves 0.135 C at tt, 0.27 C at ss and 0.19 C at ff with one reference tilt fitted at tt, but 0.78 C at sf and 1.54 C at fs. The fitted tilt is -5.0e-4 per kelvin, so the reference current falls with temperature, where the plan's single-ended probe had it rising.

The exponent of f against I falls with temperature at every corner (0.930 at -40 C to 0.885 at 125 C at tt). A simple model, in which a stage's delay is the time a node takes to swing from its rail to the next stage's switching point V_x (near a thick-oxide threshold) and the overdrive above that threshold grows as n U_T ln I, gives an exponent of 1 - n U_T / V_x. It follows the measured trend but gives only about half of the deficit, so it is a guide and not a fit. In that model the skewed corners move V_x of one device type only, which agrees with sf and fs needing tilts of -6.8e-4 and -3.6e-4 per kelvin against -5.0e-4 at tt. A sum of the plan's budget lines with the fs figure in place of 0.3 C is 2.24 C, over the 2.0 C limit. The mismatch line does not apply at the skewed corners, where no Monte Carlo is run, so the fs figure of the accuracy row may come out near 1.9 C and pass narrowly while the ring term is five times its budget. Such a pass does not close the ring term.

One fixed reference mix cannot null the ring term at both sf and fs, because the tilts these corners need differ by 3.2e-4 per kelvin, and each 1e-4 per kelvin of tilt error leaves about 0.56 C. The best common tilt, which minimises the largest residual over the five corners, is -4.33e-4 per kelvin and leaves 1.17 C at sf (``make sweep``). The fix therefore belongs in the cell, at build step 1. The sweep carries a gate that fails when the residual with the common tilt exceeds 0.3 C at any corner, and ``ltg_dcell`` is not laid out again until it passes. The ring term stays open in ``signoff/pending`` (``plan:budget:ring_nonlinearity``).

The falling reference also changes the PTAT-mix fault of plan Section 7.6. A tilt of -5.0e-4 per kelvin needs a PTAT share of about 0.2 to 0.4 of the reference current, and with that share one unit of four leaves about 1.1 to 2.1 C and one unit of eight about 0.55 to 1.1 C, by the review's estimate. The fault's hand equation is redone with the real share before the fault is relied on, and a fault that the real design does not fail stays listed as a miss.
