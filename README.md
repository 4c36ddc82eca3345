# scirect

scirect is a UHF energy-harvesting front end for IHP SG13G2, delivered as reusable IP. Its core is a dual-path cross-connected rectifier at 900 MHz. A low-power path of five cross-coupled stages serves small inputs, a high-power path serves large ones, and a reference path with a common-gate comparator disconnects the low-power path through three switches once the output passes the reference. The paper followed is Lu et al., "A Wide Input Range Dual-Path CMOS Rectifier for RF Energy Harvesting" (IEEE Transactions on Circuits and Systems II, 2017).

The project draws its own layout primitives with klayout.db. Every rectifier stage is a cross-coupled pair whose nMOS devices sit in their own p-well, isolated from the substrate by nBuLay and an NWell ring. The p-well is tied to the stage input and the ring to the stage output, so every junction of a stage sees one stage voltage at most.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic, Netgen, KLayout, ngspice 45 and `signoff` on the PATH, and Python 3.11 or newer. The Makefile makes a virtual environment in `build/venv` and installs the package with numpy, scipy, klayout and pytest into it. gdstk is optional and unused so far.

Build every netlist and layout, sign them off and run the project's own layout checks:

    make

`make check` runs the own checks alone. It extracts the cells of every configuration in `signoff/` that has a laid-out cell with `signoff extract` and prints one line per cell and check. A configuration that is not laid out yet is printed as such.

Run the tests:

    make test

`.ci/run` does both, prints `signoff/pending` and fails when `signoff run` fails.

The path study runs outside `make` and CI too. `doc/path_study.rst` says how to run its parts with `benches/path_study.py` and how `benches/path_study_report.py` rewrites its tables.

The threshold study runs outside `make` and CI. `make threshold` installs matplotlib into `build/venv` for its plot, runs the study and rewrites the tables and the plot of `doc/threshold_study.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not part of this repository. `make` runs `signoff run` on every configuration in `signoff/` (`primitives.toml` for the layout primitives, `paths.toml` for the three rectifier paths, `dualpath.toml` for the comparator and the parts of the block built so far). It runs the kit's DRC, LVS and extraction on every listed cell, judges the benches against the rows of the specification and runs the faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, fault and view that is not built or met yet, with its reason.

The specification is locked. `signoff/primitives.limits.toml`, `signoff/paths.limits.toml` and `signoff/dualpath.limits.toml` are copies of the locked files and must not be edited, and `signoff run` compares them with the lock.

Note that signoff's LVS merges parallel devices before it compares sizes and does not compare finger counts. A layout drawn with 5 fingers of 2 um passes LVS against a schematic of 10 fingers of 1 um. An NWell ring with a gap around an isolated p-well also passes the kit's DRC and LVS, and so does a well pocket that nothing ties. The project's own checks in `scirect.checks` cover finger counts (parallel devices told apart by their diffusion islands), closed and contacted guard rings around every p-well that the schematic's nMOS bodies ask to be isolated, floating well nodes in the extracted netlists, and the dummies of the common-centroid pairs along rows and columns with their source and drain. `make check` runs them on every laid-out cell of the configurations in `signoff/`. The checks, their faults and their known limits are described in `doc/primitives.rst`.

## Layout

| Folder | Contents |
|---|---|
| `scirect/kit.py` | kit location, layer table read from the kit's KLayout layer properties, rule values read from the kit's tech file |
| `scirect/layout/` | multi-finger MOS, tap rings, isolated p-well, cross-coupled stage pair, common-centroid pair, cap_cmim array, five-stage rectifier paths, the comparator and the selector |
| `scirect/checks/` | the project's own layout checks: guard rings and floating wells, finger counts, dummy gates (`python -m scirect.checks`) |
| `scirect/balance.py` | capacitance balance of the matched nets of pair cells, read from an extracted netlist |
| `scirect/build.py` | writes every layout to `build/gds` |
| `scirect/paths.py` | the three rectifier paths: sizes, stage nets, capacitor units and area budgets |
| `scirect/schematic.py` | writes the xschem schematics of the MOS, pair and cap_cmim parameter grids, and of the paths with their stage pair symbols |
| `scirect/mim_deck.py` | writes the mim bench deck for every cap_cmim grid cell to `build/benches` |
| `scirect/rf.py` | antenna, matching and sensitivity equations of the dual-path paper |
| `scirect/measure/` | ngspice raw-file reader and the bench measurements: PCE, settle test, PCE range, device stress, path selection, constant-current threshold |
| `scirect/spice.py` | SPICE numbers and lines, and the kit MOS devices of a netlist flattened as ngspice names them |
| `scirect/pathbench.py` | the 900 MHz path bench: deck, segments from a start state, settle test, PCE from meas lines and from the raw file, device stress |
| `scirect/compbench.py` | the comparator bench: the selector split into the REF path and the comparator, the REF output current against VREF, the crossing with the comparator's current and the trip search |
| `scirect/reduce.py` | merges the extracted fingers of each device into one instance of one finger's W and `m` fingers (`python -m scirect.reduce IN OUT`) |
| `scripts/floorplan.py` | floorplan pictures of the paths in `doc/path_*.png`, drawn by KLayout from `build/gds` |
| `scirect/pcell.py`, `scripts/pcell_draw.py` | comparison of the grid devices with the kit's SG13_dev PCells, which `make pcell` draws into `build/pcell` |
| `xschem/` | hand-drawn schematics |
| `benches/` | the balance bench, the 900 MHz path bench (`path.py`) and the comparator bench (`comparator.py`) that sign-off runs, and benches run outside sign-off: the path study, the comparator study, the switch check, the simulation speed of the stage pair and of full and merged extracted netlists, and the threshold study |
| `tests/cases/` | parameter grid and other test inputs written by the project |
| `tests/fixtures/` | files written by other tools, such as ngspice raw files with the decks that wrote them |
| `tests/faults/` | deliberate test bugs, applied to copies only |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/primitives.rst` | user guide of the layout primitives: ports, parameters, pair balance, cap_cmim figures, PCell comparison, own checks |
| `doc/equations.rst` | the RF equations with worked figures, and the mismatch of the paper's quoted input impedance |
| `doc/measure.rst` | user guide of the raw reader and the measurements, with their hand checks |
| `doc/paths.rst` | the three rectifier paths: ports, sizes, floorplan, area, faults and simulation cost |
| `doc/path_study.rst` | the path bench, the sizing study of the LP and HP paths, both paths together, the LP-nMOS-tenth table, the REF path's output characteristic and the switch check |
| `doc/comparator.rst` | the comparator and its driver: ports, circuit, sizes, the REF path sized for the switch level, trips, hysteresis, current and stress at every corner and over the samples, layout and design attempts |
| `doc/budget.rst` | simulation cost of the stage pair and the paths, full and merged, and the budget of the block |
| `doc/threshold_study.rst` | threshold against channel length of the four kit MOS devices at tt, ss and ff, the LP and HP path lengths and the comparator offset, rewritten by `make threshold` |
| `doc/` | design review table and the PCell comparison table that `doc/primitives.rst` includes, generated by `python -m scirect.pcell --table` |

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `lvn_*`, `lvp_*`, `hvn_*`, `hvp_*` | D G S B | one multi-finger `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos` with its body ring, sizes from `tests/cases/mos_grid.csv` |
| `centroid_*` | DA DB GA GB S B | two matched devices A and B of one kit MOS type in one row, their fingers ordered A B B A by quarters, with a dummy gate at each end and a body ring, sizes from `tests/cases/pair_grid.csv` |
| `cmim_*` | PLUS MINUS | rows x columns equal square `cap_cmim` units, sizes from `tests/cases/cmim_grid.csv` |
| `isolated_pwell` | D G S PW NR GND | an `sg13_lv_nmos` (2 um, 2 fingers) in an isolated p-well with its p+ guard ring (PW), NWell ring with nBuLay (NR) and substrate ring (GND) |
| `cc_pair` | IN OUT A B GND | MN1 and MN2 (10 um, 10 fingers, L = 0.5 um) cross-coupled in an isolated p-well on IN, MP1 and MP2 (20 um, 20 fingers) cross-coupled in an NWell on OUT, substrate ring on GND, drawn mirror symmetric so that A and B see the same wiring |
| `path_lp`, `path_hp`, `path_ref` | VINP VINN OUT GND | five stage pairs of the path's sizes (`scirect.paths`) in a column, stage 1 at the bottom, each with its 600 fF stage capacitor and its A and B coupling capacitors drawn over it. Top-cell labels S1 to S5, A1 to A5 and B1 to B5 name the stage nets |
| `comparator` | VOUT VREF VDRV VO DRV GND | the common-gate comparator with hysteresis (two equal stacks of four diode-connected devices on VREF and VOUT, the mirrors onto VO, MN6 and MN7), the VO clamp and the switch driver |
| `selector` | VINP VINN VOUT VREF VO DRV VDRV GND | `path_ref` beside the comparator, with the REF output on VREF, the cell that the comparator bench measures |

The cell names of the grid read as device, total width, length and finger count, with `p` for the decimal point (`lvn_w10p00_l0p50_nf10` is a 10 um, 0.5 um, 10-finger lv nMOS). A common-centroid pair is named `centroid_` and the name of one of its two devices (`centroid_lvn_w4p00_l1p00_nf4` holds two 4 um, 1 um, 4-finger lv nMOS). The cap_cmim cells read as rows, columns and total capacitance (`cmim_2x3_600f` is 600 fF in two rows of three units).

You find the ports, parameters and limits of every primitive, the pair balance, the cap_cmim figures, the comparison with the kit's PCells and the own layout checks in `doc/primitives.rst`.
