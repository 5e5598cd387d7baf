=================
CI Run Time
=================

1. Budget
=========

The whole ``.ci/run`` must end within 60 minutes on two cores, and the plan budgets it at 100 core-minutes, part by part. Each issue that changes a bench or a fault measures ``.ci/run`` on two cores and replaces the estimates below with measured figures.

2. Method
=========

Each commit was cloned afresh, with the shared folder beside it, and ``.ci/run`` was run with an empty HOME as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. Other runs of the session were going on at the same time, most of them held to cores 2 to 7, so the machine was not idle. Each part was then measured alone in the same clone on the same two cores, after ``make clean``, in this order: ``make views``, ``signoff run signoff/lovtherm.toml --only drc,lvs,pex,lef``, ``--only spec``, ``--only faults``, the whole ``signoff run``, ``make check-layout``, ``make leakage`` (after the repair only) and ``tclsh tests/run.tcl``. Core time is user plus system time. A fault run alone first runs its target row on the clean design, so the fault line below is the whole sign-off run less its spec and view checks.

3. Results
==========

The core time of each part is given below against the plan's lines, before the repair of faults, pins and leakage (commit 7566fc9), after it (commit 7d03ecf), with the layout check's via3 rule and the further tests (commit 8a09299), and with the ring blocks of tiles, the ring bench at reltol 1e-4 and the stacked pair test (commit b185449).

=============================================== ========== ========== ========== ========== ==========
Part                                            Budget     7566fc9    7d03ecf    8a09299    b185449
                                                (core-min) (core-min) (core-min) (core-min) (core-min)
=============================================== ========== ========== ========== ========== ==========
building every view, layout check, leakage      6          0.88       1.13       2.01       3.01
inventory, own tests
DRC, LVS, LEF and extraction                    6          0.10       0.09       0.13       0.18
ring bench, 15 runs                             5          1.74       1.44       2.08       2.30
faults, one run each                            4          2.20       0.64       0.42       1.04
sum of the parts                                21         4.92       3.30       4.65       6.53
whole ``.ci/run``, measured                                4.94       3.38       4.99       5.57
whole ``.ci/run``, wall on two cores                       181 s      131 s      205 s      220 s
=============================================== ========== ========== ========== ========== ==========

The machine ran slower during the measurement of commit 8a09299 than during that of 7d03ecf. The ring bench, whose decks are the same in both commits, took 44% more core time there. Measured back to back on the same two cores, the own tests took 1.43 core-minutes at 7d03ecf and 2.03 at 8a09299, and ``make check-layout`` now takes about 7.5 s for the three cells against 4 s before the via3 rule.

The fault stage of the whole sign-off run took 81 s of wall time before, 22 s at 7d03ecf and 34 s at 8a09299. The power-down faults now run one bench run each, at the point where each shows most (``doc/ring.rst`` Section 10), in place of the ten and five runs of their earlier rows. The ring bench runs at reltol 1e-3 instead of 1e-4, which made each run 5.4 to 6.0 s instead of 6.6 to 8.0 s (``doc/ring.rst`` Section 13). From 7566fc9 to 7d03ecf the own tests grew from 0.78 to 1.03 core-minutes, mostly the three layout fault cases, which build a patched copy each (about 11 s together), and the leakage inventory's check in the original models (about 10 s).

At commit b185449 the own tests took 2.80 core-minutes (134.6 s of wall time), against 2.03 at 8a09299. The new parts are the stacked ring pair test, whose six Magic runs and four runs of the kit's KLayout deck take about 12 s of wall time on two jobs, three more planted layout faults in the survivors test, which build a patched copy each (about 20 s together), and the placement cases of the tiled ring. The ring bench runs at reltol 1e-4 since that commit (``doc/ring.rst`` Section 13), about 15% more per run than at 1e-3. The parts were measured alone after the whole run, and their sum exceeds the whole run's core time by 17%, as the sums of the earlier columns differ from their runs by up to 7%. The fault line is the difference of three measured runs and carries most of that spread.

The parts not built yet (the accuracy bench and its fault, noise, supply, pmon, psr, vamodel and conversion) hold 78 of the 99 core-minutes of the plan's table.
