==============
Plan Changes
==============

1. Area of ltg_dcell
====================

The plan's area estimate (Section 4.5) gives each ``ltg_dcell`` 150 um2 at its DRC minimum. The sized and laid-out cell is 31.28 um by 8.16 um (68 sites by three ``unithd`` rows), or 255.2 um2, which is 70% over that line (run ``make views`` and ``signoff run signoff/lovtherm.toml``, figure ``ltg_dcell.area_um2``). The plan redraws its estimate when a cell exceeds its line by more than 20%, so the estimate is redrawn here.

The cell is larger than the estimate for two reasons. The linear f(I) of plan Section 4.4 needs long starving devices (PMOS W/L 1/4 and NMOS 0.5/4, each with a dummy of the same size at both ends) and wide inner devices (main inverters PMOS 4/0.5 and NMOS 2/0.5). The 1.0 um keep-out on each side and the two guard rings leave room for devices at most 1.0 um wide in three rows, so the main inverters are drawn as four and two fingers. The three starving devices of each row (one active, two dummies) take about 14 um of the 31.28 um width.

The redrawn estimate is given below. Only the ``ltg_dcell`` line changes, and routing, power and the outer keep-out stay at 25% of the sum of the parts.

+--------------------------------------------+-------+---------+-------------------+
| Part                                       | Count | Each    | Total             |
+============================================+=======+=========+===================+
| ltg_dcell in two 15-stage rings            | 30    | 255 um2 | 7,660 um2         |
+--------------------------------------------+-------+---------+-------------------+
| skewed ring stages                         | 30-62 | 60 um2  | 1,800 to 3,700 um2|
+--------------------------------------------+-------+---------+-------------------+
| ltg_sarray                                 | 2     | 1,300   | 2,600 um2         |
+--------------------------------------------+-------+---------+-------------------+
| ltg_ls and ltg_lsup                        | 10    | 45 um2  | 450 um2           |
+--------------------------------------------+-------+---------+-------------------+
| ltg_bias with mirror, pair, resistor array | 1     | 2,500   | 2,500 um2         |
+--------------------------------------------+-------+---------+-------------------+
| routing, power and the outer keep-out      |       | 25%     | 3,750 to 4,230 um2|
+--------------------------------------------+-------+---------+-------------------+
| total                                      |       |         | 18,760 to 21,130  |
+--------------------------------------------+-------+---------+-------------------+

The upper end is over the 20,000 um2 limit of the area row. The plan is therefore held to the lower end by two rules. The skewed rings are built with at most 30 stages in all, slowed by longer-L weak devices rather than more stages (plan Section 4.3 already prefers this), which keeps their line at 1,800 um2. The next layout of ``ltg_dcell`` aims at 200 um2 or less, by drawing the long starving devices across two rows of a four-row cell, where their channel can run along the row height, and each issue that lays out a ring reports the ring's area against 15 x 255 um2 plus its routing. With both rules the estimate is 18,760 um2, 6% under the limit, and at 200 um2 a cell it falls to 16,700 um2.

2. Ring Term of the Accuracy Budget
===================================

The plan budgets 0.3 C for the ring's nonlinearity after the reference mix is set (Section 4.4). The five-corner sweep of ``ltg_dcell`` with ideal currents (``make sweep``, ``doc/dcell_sweep.rst``) leaves 0.135 C at tt, 0.27 C at ss and 0.19 C at ff with one reference tilt fitted at tt, but 0.78 C at sf and 1.54 C at fs. The fitted tilt is -5.0e-4 per kelvin, so the reference current falls with temperature, where the plan's single-ended probe had it rising.

The exponent of f against I falls with temperature at every corner (0.930 at -40 C to 0.885 at 125 C at tt). A simple model, in which a stage's delay is the time a node takes to swing from its rail to the next stage's switching point V_x (near a thick-oxide threshold) and the overdrive above that threshold grows as n U_T ln I, gives an exponent of 1 - n U_T / V_x. It follows the measured trend but gives only about half of the deficit, so it is a guide and not a fit. In that model the skewed corners move V_x of one device type only, which agrees with sf and fs needing tilts of -6.8e-4 and -3.6e-4 per kelvin against -5.0e-4 at tt. A sum of the plan's budget lines with the fs figure in place of 0.3 C is 2.24 C, over the 2.0 C limit, so the ring term stays open in ``signoff/pending`` (``plan:budget:ring_nonlinearity``), and build step 3 sets the reference mix with the real bias core at all five corners before the accuracy row is relied on.
