# lovthermgrid

lovthermgrid is a library of thick-oxide analog cells for SKY130 (`nfet_g5v0d10v5` and `pfet_g5v0d10v5` on a 3.3 V VDDA) that gives a chip an on-die thermometer and a process monitor. Temperature is read as the ratio of the frequencies of a PTAT-starved ring and a reference ring and turned into degrees by trim logic. The window is WIN periods of the reference ring (112 by default), over which the sensing ring's phase is counted coarsely by a Gray counter and finely by samplers on its 30 phases, strobed by the reference ring's own edge. Two skewed rings give the process codes. Every cell is drawn on the `unithd` row grid, so that it places like a standard cell.

## 1. Commands

The library is built and checked by two commands, run from the repository root.

| Command | What it does |
|---------|--------------|
| `make` | builds every view (layouts, GDS, LEF) and runs sign-off |
| `make test` | builds every view, runs sign-off, prints `signoff/pending`, runs the layout check of every cell and the leakage inventory, then runs the own tests, which close with a line `N passed, N failed` |

Further targets are `make check-layout` (the layout check of every built cell, with the comparison of every device's finger width, length and count in the extracted netlist against the schematic, and of each LEF pin's direction against the schematic), `make leakage` (the leakage inventory of every schematic at sf, ff and fs, 125 C and 3.6 V in both of the kit's model sets, which fails a short device that holds VDDA off in power-down or leaks into a starved net unless `signoff/pending` holds its row, and fails when `ltg_ring` draws more than 25 nA in power-down at any of those corners), `make leakage-table` (renews the inventory's table of off currents, about 1.5 minutes), `make area` (the running area total of the macro against its redraw threshold, after a sign-off run) and `make sweep` (the f(I, T) sweep of a 15-stage ring of `ltg_dcell` at five corners, not part of `make test`; with the main NMOS at 0.8 um, tt and sf alone took 41 minutes on two workers of a busy machine, and five corners run in three such rounds). `make sweep` exits non-zero while its gate on the ring's residual after trim fails. `make update-lef` renews the committed LEF views from the ones just built, and `make update-views` renews them together with the schematics that the `ltg_ring` generator writes. `tclsh benches/ring_schematic.tcl CORNER` runs the schematic ring at the ring bench's points, for comparison with the extracted ring (about two minutes). `tclsh benches/diode_finger.tcl` runs the extracted ring of the last sign-off run at tt, 27 C and 2 uA (or at `-corner`, `-temp` and `-ua`) with its PMOS bias diode drawn as the stage's fingers and as one finger of their whole width, and compares the change of frequency with a hand figure (about half a minute). `tclsh benches/ring_tolerance.tcl` runs the ring bench on the extracted ring of the last sign-off run at sf and 125 C (or at `-corner` and `-temp`) once for each integration tolerance and prints every row figure against reltol 1e-5 (about 40 s on one core). `tclsh benches/ring_floor.tcl` finds the starving current at which the extracted ring of the last sign-off run meets the reference ring's 1.5 MHz floor at ss and -40 C (or at `-corner` and `-temp`) from the ring bench's figures, checks it by one run of that ring, and gives the reference current at 27 C for three tilts of the reference current (about 15 s on one core). `make placement-search CELL=ltg_dcell` finds the least gap on each side at which a cell placed beside `sky130_fd_sc_hd` cells is clean in Magic's full DRC and joins none of their nets (about six minutes a cell on one core), and writes the side table to `build/placement/search/CELL/CELL.place`. The own tests hold each cell to the gaps in its committed `cells/NAME/NAME.place`.

## 2. Sign-off

Sign-off is the `signoff` command of this machine (`signoff run signoff/lovtherm.toml`), configured by `signoff/lovtherm.toml` with the specification's locked limits in `signoff/lovtherm.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While the library is being built, the run ends in SIGNOFF OPEN, and every open item is named with its reason in `signoff/pending`, which `make test` prints.

## 3. Tools

The following tools are needed. They are on the `chip` machine kind of this project and are found on PATH.

| Tool | Use |
|------|-----|
| `signoff` | sign-off: DRC, LVS, LEF, extraction, specification rows and faults |
| Magic 8.3 | layout generators, LEF writing, the layout check |
| Netgen | LVS, through `signoff` |
| ngspice 45 | benches, sweeps and the hand-equation comparisons |
| KLayout | the kit's DRC deck, through `signoff` and in the stacked ring pair test |
| tclsh 8.6 and tcllib | scripts, benches and the own tests |
| GNU make, patch | build and fault patches |

The process kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages it needs (Tcl, tcllib, make, patch) and stops with a message when a tool of the machine kind is missing.

## 4. Layout

| Path | Contents |
|------|----------|
| `cells/NAME/` | generator (Magic Tcl), schematic, committed LEF of each cell, and for `ltg_dcell` also `ltg_dcell_tile.tcl`, which draws the stage as a tile of the ring blocks with no LEF of its own |
| `lib/` | Tcl packages for layout, technology reading, ngspice runs and the layout check |
| `hand/` | hand equations |
| `benches/` | sweeps and sign-off benches |
| `signoff/` | sign-off configuration, locked limits copy and pending list |
| `tests/` | own tests, `tests/cases/` for inputs written here, `tests/faults/` for fault patches |
| `doc/` | datasheets, the design review table and short reports |
| `build/` | everything built, never committed |
