=================
CI Run Time
=================

1. Budget
=========

The whole ``.ci/run`` must end within 60 minutes on two cores. Machines of the same kind differ by about four times in speed, so a budget in core-minutes of one machine says nothing of another. The plan therefore counts the budget in units of the ring bench's own core time, measured in the same session on the same cores, and holds the whole ``.ci/run`` to 36 units (plan Section 7.5, the plan's finding R5-9). Each issue that changes a bench or a fault measures ``.ci/run`` on two cores with the ring bench alone beside it, and states the whole in units.

2. Method
=========

Each commit was cloned afresh, with the shared folder beside it, and ``.ci/run`` was run with an empty HOME as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. Other runs of the session were going on at the same time, most of them held to cores 2 to 7, so the machine was not idle. Each part was then measured alone in the same clone on the same two cores, after ``make clean``, in this order: ``make views``, ``signoff run signoff/lovtherm.toml --only drc,lvs,pex,lef``, ``--only spec``, ``--only faults``, the whole ``signoff run``, ``make check-layout``, ``make leakage`` (after the repair only) and ``tclsh tests/run.tcl``. Core time is user plus system time. A fault run alone first runs its target row on the clean design, so the fault line below is the whole sign-off run less its spec and view checks. At commit a5e8827 the ring bench (``signoff run signoff/lovtherm.toml --only spec``, whose only bench is the ring bench) was also run alone three times on the same two cores: right after ``.ci/run``, in the sequence of parts, and back to back with the same command on commit 7775459, the last commit before the stage's repair.

3. Results
==========

The core time of each part is given below against the plan's lines, before the repair of faults, pins and leakage (commit 7566fc9), after it (commit 7d03ecf), with the layout check's via3 rule and the further tests (commit 8a09299), and with the ring blocks of tiles, the ring bench at reltol 1e-4 and the stacked pair test (commit b185449). These four were measured on a faster machine than the last column. The last column is the stage with its main NMOS at 0.8 um, the leakage inventory at three corners, the reference ring's floor and the sign-flip fault (commit a5e8827), measured in this project's session of 2026-12-20 on a machine about three times slower (see below). The budget column is the plan's earlier line in core-minutes, which R5-9 replaced by units.

=============================================== ========== ========== ========== ========== ========== ==========
Part                                            Budget     7566fc9    7d03ecf    8a09299    b185449    a5e8827
                                                (core-min) (core-min) (core-min) (core-min) (core-min) (core-min)
=============================================== ========== ========== ========== ========== ========== ==========
building every view, layout check, leakage      6          0.88       1.13       2.01       3.01       7.96
inventory, own tests
DRC, LVS, LEF and extraction                    6          0.10       0.09       0.13       0.18       0.40
ring bench, 15 runs                             5          1.74       1.44       2.08       2.30       7.39
faults, one run each                            4          2.20       0.64       0.42       1.04       2.57
sum of the parts                                21         4.92       3.30       4.65       6.53       18.32
whole ``.ci/run``, measured                                4.94       3.38       4.99       5.57       19.01
whole ``.ci/run``, wall on two cores                       181 s      131 s      205 s      220 s      732 s
whole ``.ci/run`` in units of the ring bench                2.84       2.35       2.40       2.42       2.57
=============================================== ========== ========== ========== ========== ========== ==========

At commit a5e8827 the ring bench took 6.26, 7.39 and 7.36 core-minutes in its three runs alone on the same two cores, so the whole ``.ci/run`` stands at 2.6 to 3.0 units of the 36. The same command on commit 7775459, run just before the last of the three, took 7.06 core-minutes, where the project's record for the same benches (commit b185449) is 2.30. This machine is therefore about three times slower than the one of the earlier columns, and the stage's repair adds about 4% to the ring bench, because its ring runs 12 to 19% slower and each run covers the same number of periods. At this machine's speed 36 units are about 265 core-minutes, which ends within 60 minutes only with about four and a half cores of parallel work, as plan Section 7.5 gives for the slower of its two machines. The own tests grew to 7.54 core-minutes with the sweep report case of the new stage, the floor script's tests with their two runs of the extracted ring, and the leakage inventory's tests at three corners. The fault line grew with the sign-flip fault, one more run of the ring bench.

The machine ran slower during the measurement of commit 8a09299 than during that of 7d03ecf. The ring bench, whose decks are the same in both commits, took 44% more core time there. Measured back to back on the same two cores, the own tests took 1.43 core-minutes at 7d03ecf and 2.03 at 8a09299, and ``make check-layout`` now takes about 7.5 s for the three cells against 4 s before the via3 rule.

The fault stage of the whole sign-off run took 81 s of wall time before, 22 s at 7d03ecf and 34 s at 8a09299. The power-down faults now run one bench run each, at the point where each shows most (``doc/ring.rst`` Section 10), in place of the ten and five runs of their earlier rows. The ring bench runs at reltol 1e-3 instead of 1e-4, which made each run 5.4 to 6.0 s instead of 6.6 to 8.0 s (``doc/ring.rst`` Section 13). From 7566fc9 to 7d03ecf the own tests grew from 0.78 to 1.03 core-minutes, mostly the three layout fault cases, which build a patched copy each (about 11 s together), and the leakage inventory's check in the original models (about 10 s).

At commit b185449 the own tests took 2.80 core-minutes (134.6 s of wall time), against 2.03 at 8a09299. The new parts are the stacked ring pair test, whose six Magic runs and four runs of the kit's KLayout deck take about 12 s of wall time on two jobs, three more planted layout faults in the survivors test, which build a patched copy each (about 20 s together), and the placement cases of the tiled ring. The ring bench runs at reltol 1e-4 since that commit (``doc/ring.rst`` Section 13), about 15% more per run than at 1e-3. The parts were measured alone after the whole run, and their sum exceeds the whole run's core time by 17%, as the sums of the earlier columns differ from their runs by up to 7%. The fault line is the difference of three measured runs and carries most of that spread.

The parts not built yet (the accuracy bench and its fault, noise, supply, pmon, psr, vamodel and conversion) hold 29.5 of the 36 units of the plan's table.
