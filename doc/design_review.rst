=====================
Design Review Table
=====================

1. Plan Review
==============

The plan was reviewed before any design work for ordinary operation, for limits, errors and mode changes, and for the budgets. The findings below are kept with their failing case, severity, the fix taken in the plan, and the test or run that covers it. Where the covering part is not built yet, the build step that will cover it is named and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The benches as first planned took hours per sign-off run (1.8 to 4.5 s per simulated us of one starved ring, about 9 s of model loading per ngspice start), past the 30-minute run limit.
     - serious
     - Benches are held to about 100 core-minutes. Model headers use the kit's ``combined/continuous`` files (``lib/spice.tcl``), all temperatures of a sample share one ngspice start, and each issue replaces an estimate with a measured time.
     - ``doc/dcell.rst`` gives the measured sign-off time of the delay-cell issue. ``doc/ring.rst`` Section 11 gives the ring bench's measured 6.9 core-minutes with the release run against the 5 of plan Section 7.5, 7.4 core-minutes for the two power-down faults, the ways to shorten the bench, and a whole ``.ci/run`` of 678 s on two cores.
   * - DR-2
     - With ideal currents, a ring whose f goes as about I^0.86 and slows 9% over temperature left -2.22 C after a two-point trim.
     - serious
     - ``ltg_dcell`` is sized for a linear f(I) and swept from 0.75 to 1.35 times nominal current and -40 to 125 C at five corners before layout. The reference mix is set from transistor runs in build step 3.
     - ``make sweep`` (``benches/dcell_sweep.tcl``), reported in ``doc/dcell_sweep.rst``. The accuracy bench covers it with the real bias core (build step 3).
   * - DR-3
     - The accuracy, noise and psr benches held rings fed by ideal currents, so the rows never saw the bias core and the PTAT fault patched a cell outside the netlist.
     - serious
     - ``ltg_tcore`` holds ``ltg_bias`` and both rings, and these benches hold ``ltg_tcore``.
     - Build step 3 (accuracy bench on ``ltg_tcore``), listed as ``plan:cell:ltg_tcore``.
   * - DR-4
     - A ratio error in the mirror feeding only the sensing ring scales D by a constant, which the two-point trim removes (+0.60 C with the fault against +0.71 C without).
     - serious
     - The fault patches the mirror that sets the PTAT share of the reference current, and the hand equations give its error for the chosen unit count first.
     - Build step 3, listed as ``plan:fault:ptat_mix``.
   * - DR-5
     - Two unstarved skewed rings at ff, -40 C, 3.6 V drew 87 to 92 uA, over the 80 uA limit.
     - serious
     - Each window is budgeted at its own worst corner, the skewed rings run one after the other and are slowed by longer-L weak devices.
     - Supply bench at -40 C (build step 6), listed as ``lovtherm:spec:supply_current``.
   * - DR-6
     - A ripple counter read during a carry gives a mixed word, wrong by up to 32 periods, in about 0.7% of conversions.
     - serious
     - Gray-code coarse counters in the ring's domain, or two captures on opposite phases chosen by the fine phase, with a logic test that strobes at every offset of a period.
     - Logic tests (build step 4), listed as ``plan:cell:ltg_sampler`` and ``plan:case:shifter_skew``.
   * - DR-7
     - A 16-bit process code wraps above 655 MHz of phase rate, a sensing count at WIN = 65,535 needs 21 bits, and WIN = 0 gave a saturated reading with DONE high.
     - serious
     - WINP, 24-bit period counts, windows under 16 cycles clamped, OVF, and counters sized for 65,535 cycles at ff, -40 C, 3.6 V with a factor of two.
     - Logic tests at WIN of 0, 1, 16 and 65,535 (build step 4).
   * - DR-8
     - Cells with both guard rings are at least 3.89 um tall, and the recomputed macro came to 24,600 to 32,000 um2.
     - serious
     - No samplers on the process rings, one ring pair per ``ltg_sarray``, a 1.0 um keep-out per cell side with merged same-net HV wells, and 2.2 um at the macro edge.
     - The area of each laid-out cell in its report (``doc/dcell.rst`` for ``ltg_dcell``) and the area row (build step 6).
   * - DR-9
     - A minimum-length ``nfet_g5v0d10v5`` leaks 5.6 nA/um at sf, 125 C, 3.6 V, so 1 uA allows about 180 um of such devices.
     - moderate
     - Devices that hold VDDA off are at least 0.8 um long or sit under a long-channel header, with a leakage inventory at sf. In ``ltg_dcell`` the starving devices are the long-channel headers and footers that hold VDDA off.
     - Supply bench power-down figure at 125 C (build step 6), listed as ``lovtherm:spec:powerdown_current``.
   * - DR-10
     - A shorted delay cell stops the ring, the frequency measure fails and the run is void, which is no catch.
     - moderate
     - Benches print a frequency of 0 for a ring that does not oscillate. The ring deck of ``benches/`` prints 0 for a stalled ring.
     - The ring bench (``benches/ring.tcl``) prints a frequency of 0 and 0 wavefronts for a stalled ring, and its own rows fail on that. The delay-cell short fails lvs. Its catch by the ring bench is planted (``dcell_short_ring``), but ``signoff`` extracts no netlist from a ring whose ports it shorts, so that item stays open with a 'tool:' reason in ``signoff/pending``. The own test ``ring bench prints 0 for the extracted ring with every stage output shorted`` stands in (DR-26).
   * - DR-11
     - Eight ``trnoise`` windows scatter the sigma estimate by about 27%, so a design at 0.15 C would fail some runs.
     - moderate
     - The row's figure comes from ``.noise`` integrated through the window, with ``trnoise`` as a second simulation at one point.
     - Noise bench (build step 4), listed as ``lovtherm:spec:resolution``.
   * - DR-12
     - PD stopped only the analog blocks, so DONE could rise on counts from stopped rings, and a mid-window release skipped the settle time.
     - moderate
     - PD is synchronised, resets the sequencer and clears DONE, and START while busy is ignored.
     - Logic tests (build step 4).
   * - DR-13
     - With VDD absent, up-shifter latches may hold a random state and enable the bias and rings.
     - moderate
     - Lifted enables fall to off without VDD, and an own row holds the VDDA current with VDD at 0 V to 1 uA.
     - Supply bench (build step 6), listed as ``plan:row:vdd_off_current`` and ``plan:case:vdd_absent_transient``.
   * - DR-14
     - The skewed stage had no cell, and START to DONE covered two windows of 100 us.
     - moderate
     - ``ltg_nskew`` and ``ltg_pskew`` are primitives, and a temperature conversion takes 100 us with a 90 us window while the process conversion is a separate mode.
     - Conversion bench (build step 6), listed as ``plan:cell:ltg_nskew`` and ``plan:cell:ltg_top``.
   * - DR-15
     - The ring was laid out before the hand equations.
     - moderate
     - Build step 1 starts with the ring's hand equation and its f(I, T) sweep.
     - ``hand/ring.tcl`` with its ngspice comparison in ``tests/test_hand_ring.tcl``, and ``make sweep``, both made before the ``ltg_dcell`` layout.

2. Second Plan Review
=====================

A second reading of the plan and the specification gave four cases. None of the parts they concern is built yet, so each rule is written into the pending row of the part, and each case stays on ``signoff/pending`` until its part is built and the case is simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - No bench starts the bias core from power-down. At ss, -40 C, a sensing current still 10% low at the window's start and recovering with a 10 us time constant makes the sensing count 1.1% low, about 2.6 C, and a core stuck at zero current passes every row.
     - serious
     - A bench releases ``ltg_tcore`` from settled power-down at every corner and at -40, 27 and 125 C, and holds D from 8 us onward to the accuracy bench's D within 0.1 C.
     - Not built yet: ``plan:case:bias_startup`` (build step 3).
   * - R2-2
     - PMOS devices supplied from VDD (sampler slave latch, down-shifter output) would sit in an n-well tied to VDDA. With VDD up first, their sources forward-bias into the well. In normal use they carry up to 1.98 V of reverse body bias. A single-device run (``pfet_g5v0d10v5`` W/L 1/0.5, source at 1.62 V, gate and drain at 0 V, -40 C, run ``tclsh benches/vdd_well_probe.tcl``) gave 4.6 uA with the well at 3.6 V against 22.3 uA with the well at 1.62 V at tt, and 2.5 uA against 17.4 uA at ss.
     - serious
     - PMOS devices supplied from VDD get their own n-well and n+ ring tied to VDD, 2.0 um from VDDA wells. The layout check must allow this second n+ ring, and plan Section 4.5 gains its area.
     - Not built yet: ``plan:case:vdd_wells`` (build step 4).
   * - R2-3
     - The VDD-absent figure from ``.op`` has no earlier state, so a cross-coupled up-shifter that holds its enables on after VDD falls can still converge to the off solution and pass.
     - moderate
     - Transients at every corner replace the ``.op``: VDD ramped to 0 V with each enable on, and VDDA ramped up with VDD at 0 V, with the settled VDDA current measured.
     - Not built yet: ``plan:case:vdd_absent_transient`` (build step 6).
   * - R2-4
     - The counter clock leaves the ring through ``ltg_ls`` while the sampler strobe arrives through ``ltg_lsup``. With 5 ns in each and a 5 MHz ring, the coarse count is 10 ns older than the fine phase, and a wrap in that gap (5% of strobes) gives a word one period wrong, about 0.67 C.
     - moderate
     - The fine phase corrects the coarse count for either sign of skew, and the every-offset logic test includes the shortest and longest simulated delays of both shifters.
     - Not built yet: ``plan:case:shifter_skew`` (build step 4).

3. Review of the Plan Changes
=============================

The plan changes of ``doc/plan_changes.rst`` (the redrawn area line of ``ltg_dcell`` and the ring term of the accuracy budget) were reviewed with only the plan, the first review and the change in view. The review worked the area sums and budgets and ran two short probes (a 15-stage single-ended NMOS-skew ring at tt, 27 C and at ff, -40 C, 3.6 V for weak-device L from 0.5 to 12 um, and the off current of both device types at 125 C, 3.6 V). The change holds in its cell size and arithmetic, in the current of both windows with the falling reference, and in the sweep range. The findings below were fixed in ``doc/plan_changes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC-1
     - The tilts needed at sf, tt and fs are -6.8e-4, -5.0e-4 and -3.6e-4 per kelvin. With about 0.56 C per 1e-4 per kelvin of tilt error, one fixed reference mix leaves about 0.9 C at both sf and fs, and fs keeps about 0.76 C even with its own tilt. A later accuracy row at fs could pass near 1.9 C while the ring term is five times its budget.
     - serious
     - The fix stays in the cell at build step 1. The sweep reports the residual with one common tilt chosen to minimise the worst corner (-4.33e-4 per kelvin, 1.17 C at sf) and each corner's own tilt, and fails its gate above 0.3 C at any corner.
     - ``make sweep`` gate, through ``trim::gate`` and its tests in ``tests/test_trim.tcl`` (just inside and just past the limit, worst corner in both orders, missing and garbled corners) and ``tests/test_sweep_report.tcl``. After the resize the needed tilts lie within 0.9e-4 per kelvin, the tt tilt leaves 0.47 C and the common tilt 0.41 C at sf, so the gate still fails and is listed as ``plan:budget:ring_nonlinearity``.
   * - PC-2
     - The 30-stage rule does not hold the skewed line at 1,800 um2. A 15-stage NMOS-skew ring reaches 10 to 40 MHz at tt only with a weak-device L of about 5.8 to 13 um (69.8 MHz at L = 4 um), and an L = 8 um stage is about 73 um2, or 130 to 165 um2 with end dummies.
     - serious
     - The skewed line takes 73 um2 a stage in the running total. ``ltg_nskew`` and ``ltg_pskew`` are sized and laid out before their line is relied on, and carry no dummies, because their weak device is matched to no other device.
     - ``hand/area.tcl`` with the 73 um2 estimate now, and the measured areas of ``ltg_nskew`` and ``ltg_pskew`` at build step 5 (``plan:cell:ltg_nskew``, ``plan:cell:ltg_pskew``).
   * - PC-3
     - A 6% margin is less than the per-line redraw rule lets through. Three lines each 19% over their estimates add about 1,300 um2 and put the macro near 20,080 um2 without any redraw. The ring check "15 x 255 um2 plus its routing" named no number.
     - serious
     - A running total replaces the per-line rule, with a redraw threshold of 18,000 um2. The ring check is 4,785 um2 a ring. Abutting ring stages merge their HV n-wells.
     - ``tclsh hand/area.tcl`` and ``tests/test_area.tcl`` (17,999 and 18,001 um2, a measured figure in both orders, a missing or garbled report). The total was 19,250 um2 with the first sizing and 17,560 um2 with the resized cell (210.2 um2) on the plan's estimates, and 20,330 um2 with the unlaid lines scaled as PC-6 asks.
   * - PC-4
     - The PTAT-mix fault's 2.3 C for one unit of four assumed half of the reference from the PTAT branch and a rising reference. With the falling reference (-5.0e-4 per kelvin) the PTAT share is about 0.2 to 0.4, and one unit of four leaves about 1.1 to 2.1 C, possibly under the 2.0 C row.
     - moderate
     - The fault's hand equation is redone with the real share before the fault is relied on. The mirror is not coarsened, and a fault that the design does not fail is listed as a miss.
     - Build step 3, listed as ``plan:fault:ptat_mix``.
   * - PC-5
     - The change planned a new four-row layout before the linearity was fixed, although the sweep is step 1's gate before layout, and a new sizing moves the area again.
     - moderate
     - ``ltg_dcell`` is laid out again only after the sweep passes its gate, and its starving groups keep a dummy at each end of every row.
     - The ``make sweep`` gate of PC-1. A layout-check case of a rotated starving group with one dummy missing comes with that layout.

4. Second Review of the Plan Changes
====================================

After ``ltg_dcell`` was resized (210.2 um2, 0.47 C at sf with the tt tilt), the updated ``doc/plan_changes.rst`` was reviewed again in the same way, with a few single-thread probes (15-stage single-ended skewed rings and one diode-connected device, without parasitics). The review found the area sums, the accuracy sum, the 0.56 C per 1e-4 per kelvin of tilt error, the PTAT-mix fault figures, the curvature line, the current of both windows and the sweep range to hold. The findings below were fixed in ``doc/plan_changes.rst`` and the sweep.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC-6
     - 7,740 um2 of the parts were still DRC-minimum estimates of the kind that came in 40% over for ``ltg_dcell``. An overrun of 26% on every unlaid line breaks the 20,000 um2 limit, and 4.5% breaks the 18,000 um2 threshold, while the change named nothing that gives area back.
     - serious
     - The unlaid lines are scaled by 1.40 in the running total (20,330 um2, over the threshold and the limit), no margin is claimed, and the levers that give area back are listed in build order, the merged n-wells of ring stages first (about 570 um2).
     - ``tclsh hand/area.tcl`` with the scaled lines, and its tests, listed as ``plan:budget:area_total``.
   * - PC-7
     - The ring term assumed an exact reference tilt. One unit of M in the PTAT branch moves the tilt by about 7.8e-4 / M per kelvin, so half a step leaves 0.55 C with units of four, and the budget sum reaches 1.72 C or more.
     - serious
     - A 0.1 C budget line for the tilt step (at most 0.36e-4 per kelvin), tuned by the ``ltg_rarray`` series count of the CTAT resistor, while the PTAT mirror keeps its coarse units for the fault.
     - The accuracy bench at tt with the mix one unit either side of the chosen one, against the hand equation's step (build step 3), listed as ``plan:budget:tilt_step``.
   * - PC-8
     - The gate judged the best common tilt (0.41 C at sf), while plan Section 4.4 and build step 3 set the mix at tt, which leaves 0.47 C at sf. A cell passing the gate at 0.30 C could carry about 0.36 C once the mix is set at tt.
     - moderate
     - The gate judges the tilt fitted at tt, and prints the common tilt beside it.
     - ``trim::gate`` with a given tilt and its test ``trim sweep gate judges a given tilt``, and ``tests/test_sweep_report.tcl`` (0.470 C at sf).
   * - PC-9
     - A ring target of 15 x 210.2 um2 x 1.25 already held the routing share, so adding the share again in the total counts a ring on target at 4,925 um2, and laid-out leaf cells would be counted on top of their block's estimate.
     - moderate
     - The per-ring target is dropped. Each line of the running total is counted at one level only, a block's measured area replacing its line and its leaf cells, and ``ltg_top`` alone once it exists.
     - ``hand/area.tcl``, whose parts list holds one line per block, and its test of a measured figure replacing an estimate in both orders.
   * - PC-10
     - The 73 um2 skewed stage was quoted at L = 8 um with no width. At W = 1 um a 15-stage NMOS-skew ring draws 54.7 uA at ff, -40 C, 3.6 V against the 45 uA line, and a longer L costs about 400 um2.
     - moderate
     - The weak device is sized from the 45 uA line first. W/L 0.5/8 draws 36.6 uA and runs at 24.5 MHz at tt, 27 C, with no change of area, and is the basis of the skewed line.
     - The supply bench's process window at ff, -40 C, 3.6 V on the extracted ``ltg_pmon`` (build steps 5 and 6), listed as ``plan:cell:ltg_nskew`` and ``lovtherm:spec:supply_current``.
   * - PC-11
     - The five-corner sweep became a gate with no place in the 100 core-minute budget of plan Section 7.5, and it was run with five workers.
     - moderate
     - The sweep is a build-step run outside CI (about 140 core-minutes), recorded with its command and commit, and ``make sweep`` uses two workers.
     - The run-time table of ``doc/dcell.rst``.

5. Findings on the Landed Work
==============================

Measuring the first laid-out cell against the plan, and a later review of the plan changes that followed, gave the findings below. Each was shown by a run before the plan was fixed, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - The locked accuracy row with 40 samples runs only those samples at tt and never a corner with nominal devices. A ring that leaves 2.5 C at sf with nominal devices would pass it.
     - serious
     - The locked limits gain ``inaccuracy_trim2_corners`` and the stretch row ``inaccuracy_trim1_corners`` on the same figures without samples, so the five corners are judged. The PTAT-mix fault is aimed at the corner row, which costs 5 runs where the sample row costs 40.
     - Both rows are now in ``signoff/lovtherm.limits.toml`` and are judged by the accuracy bench on ``ltg_tcore`` (build step 3), listed as ``lovtherm:spec:inaccuracy_trim2_corners`` and ``plan:stretch:inaccuracy_trim1_corners``. The PTAT-mix fault will name ``spec:inaccuracy_trim2_corners`` (``plan:fault:ptat_mix``).
   * - DR-17
     - A ``sky130_fd_sc_hd`` tap or inverter placed against the side of ``ltg_dcell`` with its 1.0 um keep-out gives nwell.8 and nwell.2a errors in Magic's full DRC. The cell's own sign-off cannot show this, so the error would first appear in a chip.
     - serious
     - Plan Section 6.2 gives two placement rules. A primitive is placed only among library cells in a VDDA region, and a cell that a chip places next to 1.8 V logic keeps 2.2 um on every side. Each datasheet states the rule of its cell.
     - ``tests/test_placement.tcl`` (run by ``make test``) places the built ``ltg_dcell`` beside, above and below kit tap and inverter cells read from the kit at run time, in both row orientations, runs Magic's full DRC and extracts the arrangement. It must be clean at each side's stated gap (top 1.15 um, bottom 0.38 um, left 1.19 um, right 1.11 um, stated in ``doc/dcell.rst`` with the hand figure) and fail 0.5 um closer. ``ltg_ring`` has the same test at its own gaps, stated in ``doc/ring.rst`` Section 9 with the hand figure, and the chip-level cells get it at build step 6 (``plan:case:chip_cell_rails``).
   * - DR-18
     - A 15-stage ring of the laid-out ``ltg_dcell`` costs about 7 s per simulated us at reltol 1e-4, so the 45 accuracy runs come to about 85 core-minutes against 25 planned. The error of reltol 1e-4 changes sign over temperature and survives the trim (0.41 C at sf against 0.48 C at reltol 1e-5).
     - moderate
     - Each ring is measured over one or two periods after one period of settling, the PTAT-mix fault runs on the 5-run corner row, and KLU is tried. The bench runs at the loosest tolerance whose trimmed error stays within 0.1 C of reltol 1e-5 at every corner, and the datasheet takes its figures from reltol 1e-5 runs. Each bench measures its line of the run-time table, which now totals 111 to 141 core-minutes.
     - The accuracy bench's measured run time and its tolerance choice (build step 3), listed as ``plan:case:accuracy_tolerance``.
   * - DR-19
     - ngspice 45 applies no temperature coefficient to the voltage-dependent ``res_xhigh_po`` body. A 0.35 um by 20 um unit reads 147.30 kOhm at -40 C and 147.27 kOhm at 125 C, while the model card gives tc1 near -2.47e-3 per kelvin. A PTAT current set by it spans 0.78 to 1.33 times nominal in simulation against 0.66 to 1.69 in silicon, and one probe with the coefficients applied left 0.85 C after trim where the plain simulation showed 0.47 C.
     - serious
     - Every bench that simulates this resistor over temperature applies the model's tc1 and tc2 itself, and the hand equations use the same coefficients. The ring's f(I, T) is characterised over 0.6 to 1.8 times the nominal current.
     - A test of the corrected resistance at -40 and 125 C against the formula and a plain resistor, with the bias hand equations and ``ltg_rarray`` (build step 2), listed as ``plan:case:resistor_tc``. The f(I, T) sweep over 0.6 to 1.8 times the nominal current, run in the ring repair issue with the silicon sensing current beside the ideal one (``doc/dcell_sweep.rst`` Section 6); its residual keeps ``plan:budget:ring_nonlinearity`` open.
   * - DR-20
     - Started from three wavefronts at tt, 27 C and 2.5 uA, the 15-stage ring of ``ltg_dcell`` ran at 17.1 MHz for the whole 3 us run instead of 5.6 MHz. Ring nodes float in power-down, so a later enable can start in this mode and leave D off by about a factor of three. The ring bench started only from 0 V.
     - serious
     - Plan Section 2 gives every stage a defined power-down state on both outputs, whose release leaves one wavefront, and every bench starts from it. The ring bench releases it after a three-wavefront start and fails above 1.5 times the fundamental.
     - The own rows ``ring_release_2ua`` (frequency after release at most 1.5 and at least 0.5 times the hand fundamental, every corner at -40 and 125 C) and ``ring_release_fundamental`` of the ring bench, with the planted fault ``dcell_no_powerdown``, which removes the power-down devices and must fail ``ring_release_2ua`` (repair issue, Section 7).
   * - DR-21
     - The met1 rails of a ``sky130_fd_sc_hd`` cell reach 0.24 um past its edge. A block with VDDA and VSS rails at its edges, placed beside or under a 1.8 V row, joins VDDA to VPWR or VGND, and DRC reads the touching metal as one legal shape.
     - serious
     - A cell that a chip places next to 1.8 V logic keeps all of its metal, rails included, 0.4 um inside its top and bottom edges and 0.14 um inside its sides. The placement test extracts the arrangement and fails when a net of the cell joins a net of a kit cell.
     - The join check of ``tests/test_placement.tcl``. With a kit row 0.24 um below ``ltg_dcell``, Magic's full DRC is clean while the cell's VSS rail joins the kit's VPWR, and the test must report that join. The metal rule of the chip-level cells waits for build step 6 (``plan:case:chip_cell_rails``).
   * - DR-22
     - A ``nfet_g5v0d10v5`` of W/L 5/2 um at about 1 uA gave 4.3% current sigma per device over 60 samples and 6.1% for a 1:1 ratio. In the mirror that sets the PTAT share this is about 0.27 C of tilt a sigma and about 0.6 C at the worst of 40 samples, three times the mismatch line.
     - serious
     - The mirrors that set the PTAT share are sized for matching, with W/L at most 0.5 and at least 10 um2 of gate (about 1.3% per device), and the mismatch hand equation carries the term.
     - The ``ltg_mirror`` Monte Carlo (build step 2) and the accuracy bench's samples (build step 3), listed as ``plan:case:ptat_mirror_matching``.
   * - DR-23
     - The bias line left out each ring's VBN and VBP diodes, which carry at least one stage's current (3.3 uA for the sensing ring at ff, 125 C). The bias then comes to about 14 uA as simulated and 18 uA with the resistor coefficients of DR-19, against 8 uA, and diodes widened to the 10 um2 noise area at L = 2 um would take the total to about 85 uA.
     - moderate
     - The bias line counts the diodes at silicon currents (66 uA in all for the temperature window), and the noise area is met by units in series at the starving devices' L.
     - The bias bench (build step 3) and the supply row (build step 6), listed as ``plan:case:bias_diodes``.

6. Findings of the Ring Issue
=============================

Building ``ltg_ring`` and running its bench on the extracted netlist gave the findings below. Each was shown by a run. None eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The extracted 15-stage ring runs at 43% of the schematic ring's frequency at the same starving current (1.97 against 4.56 MHz at tt, 27 C and 2 uA), because the stage's own wiring (47 fF) and the ring's phase wiring more than double the node capacitance. At the nominal 2.5 uA the sensing ring would run at about 2.4 MHz against the 5 to 10 MHz of plan Section 4.1. With about 180 reference periods in a 90 us window, D has a step near 1.9e-4, about 0.06 C, against 7e-5 and 0.02 C in plan Section 4.2, so the quantization term grows about 2.6 times.
     - moderate
     - Decided in the third review of the plan: the extra load is linear, does not drift with temperature and is the same in both rings, so the design keeps the lower frequency. Plan Section 4.1 now targets 2 to 4 MHz for the extracted sensing ring at 27 C, and plan Section 4.2 redoes the resolution budget at that frequency.
     - ``doc/ring.rst`` Section 6 and the hand-equation test with the extracted wiring. With bias diodes of the stage's fingers (DR-32) the ring runs about 11% slower than in this row, so it stays listed as ``plan:budget:ring_frequency`` until the noise bench (build step 4) shows the resolution at that frequency.
   * - DR-25
     - The first layout ran the feedback on met3, with the upper chain's two polarities on neighbouring tracks and the runs of both chains side by side. Each connection coupled to a connection of the other chain whose phase changes along the ring, and the stages' rising edges stood up to 0.61 of a phase step from their even places at tt, 27 C and 2 uA.
     - moderate
     - The connections run on met4 at their own heights between VSS shield lines strapped to the rail in every stage, with equal met3 and met4 lengths. The worst departure over every corner, temperature and current was 0.18 step then, and is 0.148 step with the power-down devices and bias diodes of the stage's fingers (sign-off run of commit 29c05bf).
     - The own rows ``ring_phase_spacing_1ua`` to ``_4ua`` (at most 0.25 step at every point), on the ring bench's phase figure.
   * - DR-26
     - The delay-cell short joins OUTP and OUTN of every stage, which are the ring's ports Pk and Nk. ``signoff`` then extracts no netlist ("ltg_ring can't be extracted: the ports P1 and N1 are shorted"), the ring bench never runs, and the planted fault counts as no catch.
     - minor
     - The fault stays planted and its item stays open in ``signoff/pending`` with a 'tool:' reason. The ring bench itself prints 0 for a stalled ring.
     - The own test ``ring bench prints 0 for the extracted ring with every stage output shorted``, which joins Pk and Nk of the sign-off netlist and runs the bench's deck.
   * - DR-27
     - Started from 0 V, the balanced schematic ring stays balanced in simulation and the bench reads 2 to 17 wavefronts from noise crossings. Start-up from 0 V can therefore be shown only on the extracted netlist, whose parasitics break the balance as noise does in silicon.
     - minor
     - The ring bench runs the extracted netlist, from 0 V at every corner and at -40, 27 and 125 C, and holds one wavefront. The schematic comparison starts from a differential kick.
     - The own rows ``ring_fundamental_1ua`` to ``_4ua``. Since the repair issue every deck starts from the power-down state, whose release leaves one wavefront at the crossed wrap-around, so the balanced schematic ring starts without a kick (Section 7).

7. Findings of the Power-Down Repair
====================================

Giving every ``ltg_dcell`` stage a defined power-down state (DR-20) gave the findings below. Each was shown by a run. None eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-28
     - With the power-down devices on the outputs (OUTP held high, OUTN low) and the latch on the virtual rails it shares with the main inverters, the stage after the crossed wrap-around sees inputs that oppose its held outputs. In power-down it conducts from VDDA through the power-down PMOS, OUTP, the main NMOS gated by INN, vbot and the latch NMOS gated by OUTP to OUTN and the power-down NMOS, and through the latch and main PMOS on the other side. Under the planted fault ``dcell_latch_on_rails``, which builds exactly that stage, the extracted 15-stage ring draws 17.4 to 24.6 uA in power-down at 125 C and 3.3 V over the five corners, and 21.5 to 30.2 uA at 3.6 V, against the macro's 1 uA (``signoff run signoff/lovtherm.toml --only faults``, commit 3e8fa5a).
     - serious
     - The latch's sources move to the starving side of the enable switches (ptop, nbot). In power-down the open switches part the latch from the main inverters, so no stage conducts. The extracted ring draws at most 107 nA at 3.3 V and 116 nA at 3.6 V (sf, 125 C), the leakage of the stages' off devices (``doc/ring.rst`` Section 4).
     - The own rows ``ring_powerdown_current`` and ``ring_powerdown_current_high`` (at most 200 nA at 125 C, every corner) and the planted fault ``dcell_latch_on_rails``, which moves the latch back onto the virtual rails and must fail ``ring_powerdown_current``.
   * - DR-29
     - The ring's hand fundamental shared the extracted wiring of the whole ring among the 2N output nodes, which counts the stages' inner nodes and buses too and gave 1.63 MHz at tt, 27 C and 2 uA against 1.97 MHz extracted. Against that figure the extracted fundamental at sf, 125 C and 2 uA (2.40 MHz in the sign-off run of commit b06eaf0) would have stood at about 1.47 times the hand figure, so the release row's 1.5 would have failed a ring that runs correctly within a few percent of drift.
     - moderate
     - The hand fundamental takes only the wiring that touches the output nodes, read from the extracted netlist that the bench simulates, and the cell's own load from its schematic's connections, so the power-down devices and their loads count. It gives 2.03 MHz at 2 uA against 1.65 to 2.29 MHz extracted over the corners at -40 and 125 C (ratios 0.81 to 1.13), while a ring left in three wavefronts runs at 2.4 to 3.3 times it.
     - The hand-equation test with the extracted wiring (within a factor of 1.5 at tt and 27 C), the ring bench's release-figure tests, and the release rows with their fault.

8. Findings of the Third Review
===============================

The landed ring and its repairs were measured again by a clean-clone ``.ci/run``, a random draw of eight planted faults and an independent simulation of the extracted ring, and the plan changes that followed were reviewed by one fresh reviewer (R3). Each finding was shown by a run or by the plan's numbers. None eased a limit. Where the covering part belongs to a later issue, the row of ``signoff/pending`` that waits for it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - ``tclsh hand/area.tcl`` on the measured ``ltg_dcell`` (229 um2) and the scaled unlaid lines gives 21,036 um2 against the 20,000 um2 limit. Each of the 15 stages of a ring carries its own 1.0 um side keep-out and side ring segments, so about 3 um of every inner boundary holds no device.
     - serious
     - Inside a ring block the stages become tiles that abut on one VDDA n-well with continuous ring bars, and the keep-out and the closing ring segments stand only at the block's two ends. The standalone ``ltg_dcell`` keeps its keep-out and rings.
     - Not built yet. The tile repair brings the ring's sign-off, layout check and placement test with tiles, and the running total. Listed as ``plan:budget:area_total``.
   * - DR-31
     - A clean-clone ``.ci/run`` took 12.4 minutes on 8 cores, 8.1 of them in the fault stage, because ``dcell_no_powerdown`` and ``dcell_latch_on_rails`` re-ran the ring bench at the 10 and 5 points of their target rows, where one point shows each fault.
     - moderate
     - Every fault is aimed at an own row that holds one run, at the corner and temperature where it shows most. The PTAT-mix fault, which must break the specification's accuracy row, is the one exception.
     - The one-run rows ``ring_release_sf_hot`` and ``ring_powerdown_ff_hot`` in ``signoff/lovtherm.toml``. The measured fault stage, 23 s on two cores against about 80 s before, in ``doc/run_time.rst``.
   * - DR-32
     - On the extracted ring with ideal currents, a PMOS bias diode of one 2 um finger feeding the stage's two drawn 1 um fingers left 1.7 to 2.9 C after the two-point trim at tt, against 0.17 C with a diode of two 1 um fingers, and ran the ring 11% faster. The ``ltg_dcell`` schematic stated the starving PMOS as one device of W = 2 um, so a run of the schematic and a run of the extracted netlist modelled different devices.
     - serious
     - Every schematic states each device as drawn (finger W and L, ``m`` for parallel fingers), the generator draws exactly those fingers, and every bias diode in a bench is built from the finger of the device it feeds.
     - ``cells/ltg_dcell/ltg_dcell.spice`` and its generator, which refuses ``nf``, ``mult`` and fingers wider than the row allows. The ring bench's diodes read the stage's fingers (test ``ring deck wraps crossed and copies the bias sizes``). ``tclsh benches/diode_finger.tcl`` records the effect on the extracted ring, with its hand comparison (``doc/ring.rst`` Section 12). The finger check of R3-2.
   * - DR-33
     - The random draw changed ``P1`` of ``ltg_ring`` from OUTPUT to INPUT in the committed LEF, and only the rebuilt comparison failed. With the generator writing the wrong direction every check passes, and a placer that trusts DIRECTION treats a ring phase as a load.
     - moderate
     - The layout check derives each pin's direction from the schematic and fails a LEF that differs.
     - The pin check of ``make check-layout`` (``lib/pins.tcl``), with the draw's P1 marked INPUT, a port that no device touches and a garbled LEF among its cases in ``tests/test_pins.tcl``.
   * - DR-34
     - The random draw shortened the four power-down devices of ``ltg_dcell`` from L = 0.8 to 0.5 um in both views, and every check passed, because the power-down rows measure those devices while they are on.
     - moderate
     - A leakage inventory reads every schematic, fails any device that holds VDDA off in power-down or leaks into a starved node and is shorter than 0.8 um with no long header, and sums the leakage at sf, 125 C and 3.6 V.
     - ``make leakage`` (``hand/leakage.tcl``) in ``make test``, with the draw's patch ``tests/faults/dcell_pd_short.patch`` as the case that must fail (``doc/leakage.rst``). It found the paths of DR-36.
   * - DR-35
     - The extracted ring's power-down current at sf, 125 C and 3.6 V is 116 nA with the combined continuous models and 257 nA with the kit's original micro-binned models, over the ring's own 200 nA row, and ff runs 5 to 7% faster in the original set.
     - moderate
     - The project uses the combined continuous set, as ``signoff`` does, and the leakage inventory reports every block in both sets, with the macro aimed under 1 uA in both.
     - The inventory's table in both sets, and its two checks at one point, 117.4 nA against the bench's 116.3 nA and 261.2 nA against 257.2 nA from an operating point in the original models (``doc/leakage.rst`` Section 3).
   * - R3-1
     - 21,036 um2 less about 860 um2 for the tiles, with the routing share, is about 20,180 um2, still over the 20,000 um2 limit.
     - serious
     - ``ltg_tcore`` stacks its two rings mirrored about one shared VSS bar with no keep-out between them, and the skewed rings are tiled too. The area row stays open until the drawn blocks are measured.
     - Not built yet. Listed as ``plan:budget:area_total``, ``plan:cell:ltg_tcore`` and ``lovtherm:spec:area``.
   * - R3-2
     - The kit's netgen setup merges parallel devices by adding W and drops ``nf`` and ``mult``. A schematic of two 2/2 um PMOS against a layout of four 1 um fingers matches with no property error, and a PTAT current through a 2 um diode into 1 um fingers left 2.24 C after trim in a probe, against 0.07 C with matched fingers.
     - serious
     - The layout check compares every device's finger W, L and count in the extracted netlist with the schematic and fails a difference.
     - ``make check-layout`` (``lib/fingers.tcl``) on every cell, with its tests in ``tests/test_fingers.tcl``, among them the ``ltg_dcell`` schematic of commit 1de16f5 (one 2 um finger against two drawn 1 um fingers), which must fail, and the planted fault ``dcell_finger_split``, which brings that schematic and its generator back and must fail ``make check-layout``.
   * - R3-3
     - The bench table alone totalled 111 to 141 core-minutes, 55 to 70 minutes on two cores with perfect packing, before the build, the own tests and the faults, and the one-run fault rule contradicted the PTAT-mix fault.
     - serious
     - The whole ``.ci/run`` is budgeted at 100 core-minutes on two cores, the PTAT-mix fault is the named exception, and every issue that adds a bench measures ``.ci/run`` on two cores.
     - The measured ``.ci/run`` on two cores of each issue, part by part against the table of plan Section 7.5 (``doc/run_time.rst``). Listed as ``plan:budget:ci_time`` until the budget review after the accuracy bench.
   * - R3-4
     - For 1 uA in both model sets the macro must stay near 450 nA in the combined set, and the two temperature rings already take 232 nA there (514 nA in the older set).
     - moderate
     - The leakage inventory gives every block in both sets, with an aim of about 450 nA in the combined set. The specification's row is judged by ``signoff`` in the combined set.
     - ``doc/leakage.rst`` Section 4 gives the landed rings' share in both sets. Listed as ``lovtherm:spec:powerdown_current`` until the supply bench.
   * - R3-5
     - The noise bench integrated only the bias noise, so a figure of 0.196 C would pass while quantization (0.03 to 0.04 C) and ring jitter, added in quadrature, reach the 0.2 C limit.
     - moderate
     - The bench adds both terms in quadrature, quantization from its own counts at each corner and temperature and jitter from a hand equation.
     - The noise bench (build step 4). Listed as ``lovtherm:spec:resolution``.

9. Findings of the Repair of Faults, Pins and Leakage
=====================================================

Building the leakage inventory, the pin check and the cases of the third review's surviving faults gave the findings below. Each was shown by a run. None eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-36
     - The leakage inventory fails six devices of ``ltg_dcell`` at L = 0.5 um. In power-down OUTP is held at VDDA and OUTN at VSS, and the inverter whose input is high joins the shared virtual rail to OUTN, so the other inverter's NMOS (three fingers) stands alone across the full supply. It gives 111 of the ring's 117 nA at sf, 125 C and 3.6 V, and in the original models the inventory gives 261 nA for the ring and an operating point of the extracted ring 257 nA, over the ring's own 200 nA row. The stage after the crossed wrap-around adds its enable switches, which no bias level in power-down guards, because the latch joins the starving nets to the outputs.
     - moderate
     - Taken in the repair of R5-8 (Section 11). XMN1, XMN2 and XMNE are 0.8 um long, and their three rows are closed. The inventory gives the ring 14.77 nA at sf in the combined models and at most 14.73 nA in the original ones (commit 7250538). XMP1, XMP2 and XMPE stay at 0.5 um, because they carry little at sf and ff and drawing them at 0.8 um widens ``ltg_ring`` by 281.6 um2.
     - ``make leakage``, which fails a short device without its row and a row without its device, and fails ``ltg_ring`` over 25 nA at sf, ff or fs in either model set. The three PMOS rows ``plan:leakage:ltg_dcell:XMP1``, ``XMP2`` and ``XMPE`` stay in ``signoff/pending`` with their figures (``doc/leakage.rst`` Section 5).
   * - DR-37
     - Three planted faults of the third review's draw passed every check: a met4 pad of the wrap-around connection P15 cut short (about 1.4 fF less in the extracted netlist), one VSS shield strap of ``ltg_ring`` left out, and one strap from the p+ ring of ``ltg_dcell`` to VSS left out. In each case the net stays joined through the others.
     - moderate
     - The layout check now holds every point of a ring side that faces its rail within 2.0 um of a strap to that rail (the clean cell's worst point is 1.37 um), the same rail straps over every instance of a tiled subcell, the met3 and met4 area of every phase connection within 0.15 um2 of the middle value of all (clean connections differ by at most 0.07 um2), and a via3 wherever a rail's met3 crosses that rail's met4 or a floating piece of met4, which also catches a shield strap that keeps its rail via but leaves out one via3.
     - ``tests/test_layout_survivors.tcl`` applies each fault's patch to a copy, builds it and must see the layout check fail naming it. Each rule has its own cases in ``tests/test_check_layout.tcl``.
   * - DR-38
     - ``make -n test``, which should only print, ran the whole sign-off, because the recipe line that called sign-off also held ``$(MAKE)``, and make runs such lines even in a dry run. The flag reached the fault stage's builds as well, so every fault built nothing and all six were reported as uncaught in that run.
     - minor
     - The ``test`` recipe calls the layout check and the leakage inventory by their commands, not through ``$(MAKE)``.
     - Own test ``make: a dry run of make test runs nothing``.


10. Findings of the Tiled Ring Blocks
=====================================

Drawing the ring's stages as tiles and the ring's bottom edge for a stacked pair (design review DR-30 and R3-1) gave the findings below. DR-39 to DR-43 were shown by runs of the build, the layout check and the stacked pair. TR-1 to TR-5 come from a review of the change by a reviewer who had only the plan, the plan's review and a description of the change, and who worked concrete cases without running any tool. None eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-39
     - The first tiled ring broke the keep-out at its bottom edge. Beyond the tile's NMOS row, which is about 2.6 um shorter than its PMOS row, and in the closing ends, the bottom p+ bar has no device beside it, and Magic widens the HVI of such a lone bar to 0.84 um about its centre line. The HVI reached 0.880 um from the bottom edge, where the keep-out asks 1.0 um.
     - moderate
     - The bar is thickened upward to 0.47 um there, 0.37 um from the last NMOS diffusion, so that its own HVI is 0.84 um wide and starts at 1.0 um. Its contacts and li1 stay centred on the bar's centre line.
     - The layout check's keep-out rule, which reads the HVI that Magic's GDS rules generate, on ``ltg_ring`` and ``ltg_ring7``.
   * - DR-40
     - The first stacked pair joined the phases P8 and P15 of one ring to the same phases of the other (P4 and P7 in ``ltg_ring7``) and gave 16 met3 spacing errors in Magic's full DRC. The lowest met4 height lay on the mirror line and carried the padding of the fold and the wrap-around, which the mirrored ring puts on the same place. The via2 pads of the strap columns (0.34 um) stood above the 0.30 um column, so that each pad and its mirror image left 0.02 um notches.
     - serious
     - Only a VSS shield lies on the mirror line. The runs, pads and other shields take nine steps of 0.64 um above it (a via3 pad and the met4 space), so that the fold's and wrap-around's padding lies 0.64 um above the line. Each strap column is pad-wide from the line up to its via2.
     - ``tests/test_ring_stack.tcl``, which stacks each ring with a mirrored copy of itself and must find 0 errors in Magic's full DRC and in the kit's KLayout deck, and VSS as the only net that joins the two, while the pair shifted 0.34 um from its place (2.26 um of overlap) and a pair whose copy is not flipped must fail.
   * - DR-41
     - The check of equal rail straps over tiled instances went blind. It took as a strap's foot only a via1 inside the rail's pin label, and the tile's label covers 1.12 to 1.26 um of a rail from 1.12 to 1.48 um. No stage then had a foot, all were equal, and the planted fault with one shield strap left out passed the layout check.
     - moderate
     - A foot is a via1 on the met1 run under the rail's label.
     - ``tests/test_layout_survivors.tcl`` with ``ring_shield_strap_missing.patch``, which fails again naming instance X4 of ``ltg_dcell_tile``.
   * - DR-42
     - On the first tiled layout the ring bench at reltol 1e-3 read 0.220 step of phase departure at ff, 125 C and 4 uA, against 0.138 step at reltol 1e-5, an error of a third of the 0.25 step row. The bench's tolerance had been shown adequate at sf, 125 C and tt, 27 C on the ring of standalone stages.
     - moderate
     - The bench runs at reltol 1e-4, which read 0.155 step there, at about 15% more run time.
     - ``benches/ring_tolerance.tcl`` at ff and sf, 125 C and tt, 27 C on the final layout (``doc/ring.rst`` Section 13).
   * - DR-43
     - The first form of the rail-on-bar rule measured the bar against the first ring whose bounding box held the rail's centre. With a second ring inside the first and listed after it, a rail on the inner ring's bar failed.
     - minor
     - The rule takes the ring whose own tap rectangles hold the point.
     - The unit test ``rail on an inner ring's bar, the rings in both orders``.
   * - TR-1
     - Two rings stacked about their shared bar take 13.72 um, 0.12 um over five rows of 2.72 um. If the pair stood alone in ``ltg_tcore``'s rows, the outline would need six rows, the height of two rings that share nothing, and the saving of about 960 um2 would be lost. Raising the mirror line to 1.36 um would make five rows, but it moves the NMOS row up by at least 0.11 um against 0.04 um of slack under the top keep-out, so each ring would need a fourth row.
     - serious
     - Not taken in the ring. ``ltg_tcore`` places the bias core in the same outline, so that the pair's last 2.60 um of row height is shared with the bias block, and the running total takes the pair's saving only once ``ltg_tcore`` is measured.
     - ``ltg_tcore``'s outline and the running total (build step 3b). Listed in ``plan:budget:area_total``.
   * - TR-2
     - A bar thickened about its centre line would keep the widened HVI in the keep-out, and a contact row centred in a bar thickened upward would lie 0.24 um from its mirror image in the stacked pair, under the 0.17 um licon space.
     - does not fail
     - The bar is thickened upward only and carries neither cut nor li1 in the added part, so every cut, li1 strip and metal shape of the bar stays centred on the mirror line. The reviewer asked for a check on the written GDS, which the kit's KLayout deck on the stacked pair's GDS gives.
     - ``tests/test_ring_stack.tcl``, the kit's KLayout deck on the pair's GDS (0 errors) and on the pair shifted 0.34 um (errors in ct.2 and others).
   * - TR-3
     - The comment-layer label that marks the ring block's outline turns the check that the FIXED_BBOX lies within the drawn layout into a comparison of the outline with itself. An outline one row lower at the bottom would pass, because the VSS rail no longer marks the bottom edge.
     - moderate
     - At a bottom or top edge that no rail's met1 reaches, the nearest n-well or HVI must lie less than one row beyond the keep-out. An outline one site too wide passes for every cell, because the generators paint their rails to the same width as the outline, and the label does not change that.
     - The planted fault ``ring_outline_low.patch`` in ``tests/test_layout_survivors.tcl`` and unit tests of the rule. The case of an outline one site too wide is not covered.
   * - TR-4
     - The rail exception would let any cell move a rail off its edge onto a bar, which breaks row abutment for the cells that rely on it. The reviewer also took the strap rule to accept a rail that has no contacts to its bar.
     - moderate
     - The exception holds only for a VSS rail in a block of tiled instances. The strap rule does count the contacts under such a rail, and a gap in them over the 2.0 um reach fails, so that part does not fail.
     - Unit tests of the rule for a primitive with its VSS rail on its bar, a VDDA rail on an n+ bar, and contacts 4.01 um apart (``tests/test_check_layout.tcl``).
   * - TR-5
     - The plan describes no tile form, no closing end, no rail off the edge, and no empty band under a ring block, and its Section 9 has no step for them.
     - moderate
     - The departures are written down in ``doc/plan_changes.rst`` Section 4, with the ring bench, the layout check and the stacked pair run again on the tiled blocks.
     - The sign-off run of commit f8b568b and the own tests named there.

The reviewer worked three more cases that do not fail. The shared VSS rail, fed only at a block's ends, drops about 0.48 mV at the two rings' current lines, which tilts the reference current by at most about 2e-5 per kelvin, an upper bound that the straps lower. The rings of a stacked pair share that rail and run at nearly the same frequency near 27 C, so a test of the extracted pair with the reference current offset by a few parts in 10^4 each way must show D following the offset (``plan:case:ring_pair_locking``). Two tiles abut right edge to left edge nowhere in the folded order, so that pairing has not been built or checked.

11. Findings of the Fourth Review
=================================

The tiled ring blocks were measured by a clean clone's ``.ci/run``, the running area total and decks of the extracted tiled ring, and the change of the plan that followed (a window counted in reference-ring periods, with samplers on the sensing ring only) was worked through in the fourth design review from the plan's numbers and the kit's library files (R5). The table also holds the curvature correction that the plan took up after the third review, and the findings of the design review of that correction (R4). The plan's review numbers the curvature finding DR-36, which this table already gives to the leakage finding of Section 9, so it enters here as CR-1. None eased a limit. Where the covering part belongs to a later build step, the row of ``signoff/pending`` that waits for it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The extracted ring with finger-matched bias diodes, a PTAT sensing current through ``res_xhigh_po`` with the model card's temperature coefficient and a reference tilted by -4e-4 to -6e-4 per kelvin left 0.38 to 0.91 C at tt, 0.71 to 1.36 C at sf and 0.47 to 1.05 C at fs after the two-point trim at 0 and 100 C (0.32, 0.54 and 0.46 C at each corner's best tilt), against the ring line of 0.3 C. The error has nearly the same shape at every corner.
     - serious
     - The trimmed reading x = TRIM_A x D + TRIM_B is corrected to x + x (x - 100) (c0 + c1 x), which leaves 0 and 100 C untouched. The constants c0 and c1 belong to the design, not to the trim registers, and are fitted once at tt with nominal devices from a sweep of ``ltg_tcore`` over at least 12 temperatures, never from the accuracy bench's six points. On the runs above the correction left 0.02 C at tt, 0.46 C at sf and 0.18 C at fs. From build step 4 the constants are fitted once more on ``ltg_tsense`` (R5-6).
     - Not built yet. The accuracy bench applies the correction with the constants of the separate sweep (build step 3b), the Verilog computes TCODE with the same correction (build step 4), and the datasheet shows the tt error at temperatures between the bench's points. Listed as ``lovtherm:spec:inaccuracy_trim2_corners``, ``plan:budget:ring_nonlinearity`` and ``plan:case:curvature_constants``.
   * - R4-1
     - A fault's build remakes what its patch touches, so a make rule that fitted c0 and c1 from the netlist would refit them on the faulty core. A part at a tilt of -4e-4 per kelvin left 0.03 C at tt with constants fitted at that tilt, against 0.55 C with the constants of -5e-4. In a model of the runs, one unit of four in the PTAT mirror (a tilt error near +4.2e-4 per kelvin) left 0.53 C with refitted constants against 2.55 C with fixed ones, so the PTAT-mix fault would pass the 2.0 C row.
     - serious
     - The constants are committed source with their generator, and no build rule regenerates them, fault builds included. A test shows that a fault's copy reads the committed constants.
     - Not built yet: ``plan:case:curvature_constants`` (build step 3b).
   * - R4-2
     - With fixed constants the fault's error moves with the correction and with the sign of the patch. A tilt error of +2.1e-4 per kelvin goes from 1.69 to 1.36 C and one of -4.2e-4 from 2.17 to 2.32 C (worst of tt, sf and fs, modelled), so the fault's earlier figures of 2.3 C and 1.2 C no longer hold.
     - moderate
     - The fault's hand equation includes the correction and the sign of the patch. With the healthy design's constants a model of the runs gives about 2.55 C for a tilt error of +4.2e-4 per kelvin and 2.32 C for -4.2e-4.
     - Not built yet. The fault's hand equation is compared with the accuracy bench under the fault (build step 3b), listed as ``plan:fault:ptat_mix``.
   * - R4-3
     - With constants fitted at -5e-4 per kelvin, a core at -6e-4 went from 0.38 to 0.54 C at tt and from 0.47 to 0.63 C at fs. The plan's earlier wording had the correction take up a systematic tilt error, which holds only for constants fitted at that tilt.
     - moderate
     - The claim is dropped. Each 1e-4 per kelvin of tilt difference between a part and the fit leaves about 0.54 C, and the mismatch hand equation carries that term.
     - Not built yet. The mismatch hand equation against the accuracy bench's 40 samples (build step 3b), listed as ``lovtherm:spec:inaccuracy_trim2`` and ``plan:case:ptat_mirror_matching``.
   * - R4-4
     - The 80 settle cycles, a window of 900 cycles and 20 divider cycles already filled the 100 us from START to DONE, with no cycle for the trim product or the three products of the correction. No word length was given, while c0 = 6.7e-5 and c1 = 9.9e-7 each move the reading by up to 0.37 C.
     - moderate
     - The trim and the correction take at most 16 cycles after the divider. x is saturated to the code range before the correction, and c0 and c1 are signed fixed-point values with 18 and 24 fractional bits, so that each term stays within 1/32 C. The default window is now 112 reference periods and must close by cycle 960 (R5-2), and a logic test holds DONE to cycle 1,000 after the START sample.
     - Not built yet. The logic tests and the test that holds the Tcl arithmetic and the Verilog to the same codes (build step 4), listed as ``plan:case:reference_floor_timeout`` and ``plan:fault:trim_sign``.
   * - R4-5
     - The corrected reading's slope reaches 1.031 at 125 C, so noise and supply-sensitivity figures converted through the trim slope alone read 3.1% low there. A one-point trim that sets the uncorrected reading to 27 C is off by 0.18 C at tt.
     - minor
     - The noise and supply-sensitivity benches convert D through the corrected slope. The one-point trim adjusts TRIM_B so that the corrected reading is 27 C at 27 C and keeps the tt-nominal TRIM_A.
     - Not built yet. The one-point trim of the accuracy bench (build step 3b, ``plan:stretch:inaccuracy_trim1`` and ``plan:stretch:inaccuracy_trim1_corners``), the psr bench (``plan:stretch:supply_sensitivity``) and the noise bench (build step 4, ``lovtherm:spec:resolution``).
   * - R5-1
     - ``tclsh hand/area.tcl`` on the sign-off run of commit f8b568b gives 19,985 um2 against the 20,000 um2 limit, with both temperature rings measured as tiled blocks and two ``ltg_sarray`` lines of 1,820 um2 each (the plan's line times the measured overrun of 1.40). The stacked rings of ``ltg_tcore`` take about 1,200 um2 off and still leave about 18,800 um2, over the 18,000 um2 redraw threshold.
     - serious
     - The reference ring sets the window, M of its own periods (WIN, 112 by default), so N_ref = M carries no quantization. Only the sensing ring carries samplers, strobed by the reference ring's edge at the window's first and last edges, and quantization stays near 0.04 C. The reference ring carries the load form of ``ltg_sarray`` (R5-6).
     - ``hand/area.tcl``, which counts one ``ltg_sarray`` on the sensing ring and its load form on the reference ring, with the running total in ``plan:budget:area_total``. The area row on ``ltg_top`` (build step 6, ``lovtherm:spec:area``). The quantization of the new window is judged by the noise bench (build step 4, ``lovtherm:spec:resolution``).
   * - R5-2
     - With a timeout at cycle 900 and a reference ring of 1.6 MHz (6.25 cycles a period), the window opens three to four periods after the settle, at cycle 99 to 105, closes 800 cycles later and reaches the sequencer at cycle 900 to 907, so nearly every conversion ends with OVF. The locked ss corner loads the high sheet resistance of ``res_xhigh_po`` (about 15% more), which lowers the reference ring by about 13% and leaves D unchanged. At ss and -40 C the reference ring then runs near 1.62 MHz (1.53 MHz with the other sign of the tilt), and near 1.41 MHz with the lengthened main NMOS of R5-8.
     - serious
     - The default window is 112 reference periods and must close by cycle 960, so a conversion ends by cycle 1,000 with a reference ring down to 1.32 MHz. The reference ring is designed for 1.5 MHz or more at every locked corner and temperature, ss with its high sheet resistance included, which sets the reference current near 2.7 uA at 27 C.
     - Not built yet. An own row on the accuracy bench's least reference frequency (build step 3b) and a logic test at 1.32 MHz with the worst arm phase that must give a code by cycle 1,000 (build step 4), listed as ``plan:case:reference_floor_timeout``. The reference current that the floor needs is computed from the ring bench's ss points on the lengthened stage (``doc/ring.rst``, the section on the reference ring's floor).
   * - R5-3
     - With the timeout at a fixed cycle, the largest WIN that gives a code is about 167 at tt and 27 C and about 126 at 1.6 MHz. WIN = 160 then gives a code on a typical part and OVF on every ss part and at -40 C, and WIN = 65,535, for which the counters are sized, can only end in OVF.
     - moderate
     - The timeout is cycle 960 + ceil(7.6 (WIN - 112)) after START, and the timeout counter is sized for WIN of 65,535.
     - Not built yet. Logic tests at WIN of 112, 160 and 65,535 with a running reference ring at 1.32 MHz (build step 4) and the accuracy bench's least reference frequency (build step 3b), listed as ``plan:case:window_timeout``. The reference current for the floor comes from the ring bench's ss points (``doc/ring.rst``, the section on the reference ring's floor).
   * - R5-4
     - PD asserted at cycle 500 of a conversion at tt leaves the window counter near 85 and the arm set. At the next START the count resumes and closes the window about 43 periods later, so the window spans the power-down, the settle and the restart of both rings. The phase of each ring then jumps by up to one period (about 2 to 4 C) with no OVF.
     - serious
     - Every register clocked by the reference ring is cleared asynchronously while the temperature rings are disabled, and released before they are enabled.
     - Not built yet. Logic tests of PD asserted mid-window and of a timeout, each followed by a normal conversion that must give the right code (build step 4), listed as ``plan:case:reference_clear``.
   * - R5-5
     - WIN written from 128 to 120 while the reference count is near 43 closes the window at 120 periods while the divider uses 128, so D reads 6.25% low (about -16 C at 27 C) with no OVF. A word sampled while it changes can also close the window early.
     - moderate
     - WIN is copied into one register at the START sample, and the window compare and the divider read only that copy.
     - Not built yet. A logic test that writes WIN mid-window (build step 4), listed as ``plan:case:win_copy``.
   * - R5-6
     - Each of the sensing ring's 30 phase nodes (about 69 fF) gains a thick-oxide input gate of about 2 fF, whose capacitance moves with the node voltage and with the threshold over temperature, while the reference ring has none. A tenth of that load changing from -40 to 125 C tilts D by about 2e-5 per kelvin, about 0.1 C against the ring line of 0.3 C. The accuracy bench on ``ltg_tcore`` holds no samplers and would not see it.
     - moderate
     - The reference ring carries the same input devices, never strobed, in a load form of ``ltg_sarray``. From build step 4 the accuracy bench runs on ``ltg_tsense`` with the samplers idle, and the correction constants are fitted once more on it.
     - Not built yet. The shift in D with and without the load form at tt and -40, 27 and 125 C, shown once, and the accuracy rows on ``ltg_tsense`` (build step 4), listed as ``plan:case:sampler_load`` and ``plan:cell:ltg_sarray_load``.
   * - R5-7
     - The shortest conversion with running rings was 9.6 us (the 8 us settle and 16 CLK cycles). With a window of 16 reference periods after three to four periods of arming it becomes about 17.5 us of two extracted rings at about 14 s a microsecond or more, at least 4 core-minutes and about 9 with the logic, against a shared line of 5.
     - moderate
     - The run-time table carries the conversion bench at 3 units of the ring bench's core time (R5-9), and the bench runs at the loosest tolerance that gives the same codes.
     - Not built yet. The two-core ``.ci/run`` recorded by the issue that adds the conversion bench (build step 6), listed as ``plan:budget:ci_time``.
   * - R5-8
     - In power-down the main NMOS of ``ltg_dcell`` gated by the low input (finger w = 1, l = 0.5 um, m = 3) stands alone between OUTP at VDDA and the virtual rail, which the other inverter's on NMOS joins to OUTN at VSS (the leakage finding DR-36 of Section 9). At sf, 125 C and 3.6 V this path carries about 111 of the ring's 117 nA in the combined models and 16.8 nA a stage in the original ones, where the ring draws 257 nA and four such rings alone exceed the macro's 1 uA (``tclsh hand/leakage.tcl``, commit 7775459). On a schematic ring, main NMOS devices of L = 0.8 um gave 16.4 nA in the combined and 17.4 nA in the original models for 13% less frequency at 2 to 4 uA. One enable switch for each inverter gave 6.6 to 12.7 nA but 0.63 to 0.76 C at sf.
     - moderate
     - XMN1 and XMN2 are 0.8 um long, and the reference current is set for the 1.5 MHz floor of the reference ring (R5-2).
     - The repair of the stage, which draws XMN1, XMN2 and the NMOS enable switch XMNE of ``ltg_dcell`` at L = 0.8 um. The leakage inventory (``make leakage``, ``hand/leakage.tcl``) at sf, ff and fs, 125 C and 3.6 V in both model sets, with a ceiling of 25 nA on ``ltg_ring``, which gives 14.77, 10.01 and 6.59 nA in the combined models and 13.36, 14.73 and 14.40 nA in the original ones (commit 7250538), where the stage before the repair gave 117 and 261 nA at sf. The ring bench's power-down rows ``ring_powerdown_current``, ``ring_powerdown_current_high`` and ``ring_powerdown_ff_hot``, held between 0 and 25 nA where they held at most 200 nA, with the largest reading 14.95 nA at sf, 125 C and 3.6 V (sign-off run of commit ebea52d). The f(I, T) sweep run again on the new stage (``doc/dcell_sweep.rst``, FIGURES) and the ring bench run again at every corner and temperature, with every own row met, one wavefront after every start and after every release from a three-wavefront start, and 1.483 MHz at tt, 27 C and 2 uA against 1.732 MHz before (``doc/ring.rst`` Sections 3 to 5).
   * - R5-9
     - A clean clone's ``.ci/run`` of commit 7775459 took 926 s and 24.0 core-minutes on two cores (``taskset -c 0,1``) of one machine, and the ring bench alone 8.65 core-minutes, where ``doc/run_time.rst`` records 220 s, 5.6 and 2.30 core-minutes for the same benches at commit b185449 on another. At that speed the plan's 103 core-minutes would take about 440 core-minutes, 3.7 hours on two cores. The ratio of the whole run to the ring bench stayed within 2.4 to 2.8 on both machines.
     - serious
     - The budget is counted in units of the ring bench's core time, measured in the same session on the same cores. The whole ``.ci/run`` is held to 36 units, about 42 minutes on two cores of the faster machine and about 52 minutes on eight cores of the slower one, and the accuracy line is 13 units, about 40 core-seconds a run on the faster machine.
     - The two-core record of ``.ci/run`` with the ring bench measured beside it in the same session (``doc/run_time.rst``), renewed by every issue that adds a bench, listed as ``plan:budget:ci_time``.

12. Findings of the Stage Repair
================================

These were found while the stage's main NMOS was lengthened to 0.8 um (R5-8) and its rows were run again. Each was shown by a run, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-44
     - The ring bench read the power-down current at 3.6 V by raising only the VDDA source, while ENB and the bias supply stayed at 3.3 V. The PMOS enable switches then saw 0.3 V of gate drive in power-down. On the extracted ring at fs, 125 C, one operating point read 24.86 nA with ENB and the bias supply at 3.3 V and 6.68 nA with both at 3.6 V, the level that the lifted enable has in the macro. The sign-off run of commit 1d1a358 gave the ring 24.86 nA at fs and 19.14 nA at ff, against the 25 nA target of the repair. The same jump from 3.3 to 3.6 V stands in the earlier ring's figures at fs (9.1 and 28.3 nA, ``doc/ring.rst`` before this repair), which were not run again.
     - moderate
     - At its 3.6 V point the bench raises VDDA, the bias supply and ENB together, and restores all three before the transients.
     - The deck test ``ring bench deck starts every current from 0 V in power-down``, which holds the three alter lines in both directions. The sign-off run of commit ebea52d gives 6.68 nA at fs, 125 C and 3.6 V, equal to the separate operating point above to three digits.
   * - DR-45
     - A random draw of planted faults in the plan's fourth review flipped the sign of the ring bench's power-down current, and ``ring_powerdown_current`` and ``ring_powerdown_current_high`` passed at -9 to -116 nA, because they held only a ceiling. Only the own test that compares the leakage inventory with the bench caught it.
     - moderate
     - Every own row of a power-down current holds a lower bound of 0 as well as its ceiling, now 25 nA (R5-8).
     - The planted fault ``ring_ipd_sign`` (``tests/faults/ring_ipd_sign.patch``), which must fail ``ring_powerdown_ff_hot``. In the sign-off run of commit ebea52d that row read -9.55 nA under the fault against its 0 to 25 nA. The inventory's comparison with the bench stays in ``tests/test_leakage.tcl``.
