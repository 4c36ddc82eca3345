# scirect

scirect is a UHF energy-harvesting front end for IHP SG13G2, delivered as reusable IP. Its core is a dual-path cross-connected rectifier at 900 MHz. A low-power path of five cross-coupled stages serves small inputs, a high-power path serves large ones, and a reference path with a common-gate comparator disconnects the low-power path through three switches once the output passes the reference. The paper followed is Lu et al., "A Wide Input Range Dual-Path CMOS Rectifier for RF Energy Harvesting" (IEEE Transactions on Circuits and Systems II, 2017).

The project draws its own layout primitives with klayout.db. Every rectifier stage is a cross-coupled pair whose nMOS devices sit in their own p-well, isolated from the substrate by nBuLay and an NWell ring. The p-well is tied to the stage input and the ring to the stage output, so every junction of a stage sees one stage voltage at most.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic, Netgen, KLayout, ngspice 45 and `signoff` on the PATH, and Python 3.11 or newer. The Makefile makes a virtual environment in `build/venv` and installs the package with numpy, scipy, klayout and pytest into it. gdstk is optional and unused so far.

Build every netlist and layout, sign them off and run the project's own layout checks:

    make

`make check` runs the own checks alone. It extracts the primitives with `signoff extract` and prints one line per cell and check.

Run the tests:

    make test

`.ci/run` does both, prints `signoff/pending` and fails when `signoff run` fails.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not part of this repository. `make` runs `signoff run` on every configuration in `signoff/` (`primitives.toml` for the layout primitives, `dualpath.toml` for the block). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, fault and view that is not built or met yet, with its reason.

The specification is locked. `signoff/primitives.limits.toml` and `signoff/dualpath.limits.toml` are copies of the locked files and must not be edited, and `signoff run` compares them with the lock.

Note that signoff's LVS merges parallel devices before it compares sizes and does not compare finger counts. A layout drawn with 5 fingers of 2 um passes LVS against a schematic of 10 fingers of 1 um. An NWell ring with a gap around an isolated p-well also passes the kit's DRC and LVS. The project's own checks in `scirect.checks` cover both, and `make check` runs them on every cell of `signoff/primitives.toml`.

| Check | Passes when |
|---|---|
| `guard_ring` | every p-well over nBuLay lies in a closed NWell ring with nBuLay under it, and a closed p+ ring (Activ with pSD) encloses all its devices |
| `fingers` | the extracted fingers of every device (same model, gate, body, source and drain in either order, L) number the schematic's `ng` times `m`, and each finger has the schematic's width W / `ng` |
| `dummies` | the first and last gate of every diffusion row of a common-centroid cell in `tests/cases/pair_grid.csv` are on the port B |

A cell with nothing to check says so on its line (`N/A`). A missing or unreadable input fails. The faults `no_guard_ring`, `no_guard_ring_pplus`, `fingers_halved` and `no_dummy` in `signoff/primitives.toml` plant a layout bug that only these checks catch.

## Layout

| Folder | Contents |
|---|---|
| `scirect/kit.py` | kit location, layer table read from the kit's KLayout layer properties, rule values read from the kit's tech file |
| `scirect/layout/` | multi-finger MOS, tap rings, isolated p-well, cross-coupled stage pair |
| `scirect/checks/` | the project's own layout checks: guard rings, finger counts, dummy gates (`python -m scirect.checks`) |
| `scirect/balance.py` | capacitance balance of the matched nets of pair cells, read from an extracted netlist |
| `scirect/build.py` | writes every layout to `build/gds` |
| `scirect/schematic.py` | writes the xschem schematics of the MOS parameter grid |
| `scirect/pcell.py`, `scripts/pcell_draw.py` | comparison of the grid devices with the kit's SG13_dev PCells, which `make pcell` draws into `build/pcell` |
| `xschem/` | hand-drawn schematics |
| `benches/` | the balance bench that sign-off runs, and benches run outside sign-off, such as the stage pair's simulation speed |
| `tests/cases/` | parameter grid and other test inputs written by the project |
| `tests/faults/` | deliberate test bugs, applied to copies only |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review table, simulation budget, PCell comparison |

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `lvn_*`, `lvp_*`, `hvn_*`, `hvp_*` | D G S B | one multi-finger `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos` with its body ring, sizes from `tests/cases/mos_grid.csv` |
| `isolated_pwell` | D G S PW NR GND | an `sg13_lv_nmos` (2 um, 2 fingers) in an isolated p-well with its p+ guard ring (PW), NWell ring with nBuLay (NR) and substrate ring (GND) |
| `cc_pair` | IN OUT A B GND | MN1 and MN2 (10 um, 10 fingers, L = 0.5 um) cross-coupled in an isolated p-well on IN, MP1 and MP2 (20 um, 20 fingers) cross-coupled in an NWell on OUT, substrate ring on GND, drawn mirror symmetric so that A and B see the same wiring |

The cell names of the grid read as device, total width, length and finger count, with `p` for the decimal point (`lvn_w10p00_l0p50_nf10` is a 10 um, 0.5 um, 10-finger lv nMOS).

## Pair balance

The two matched nets of a pair must see the same capacitance, or a differential signal turns partly into a common-mode one. The balance bench (`benches/balance.py`, row `pair_balance`) reads the extracted netlist of every pair cell and prints, for each matched pair of nets, `cap_pct` = 100 x |C1 - C2| / min(C1, C2). C1 and C2 are the sums of every extracted capacitor between that net and any other net. A capacitor between the two matched nets counts in both sums. Dividing by the smaller sum gives the larger figure of the two usual choices.

| Cell kind | Matched nets |
|---|---|
| `cc_pair` | A and B |
| `centroid_*` | DA and DB, GA and GB |

The figure holds wiring capacitance only. Junction capacitance is bias dependent and is computed by the device model from AS, AD, PS and PD. The bench prints the diffusion area and perimeter that each net carries next to its capacitance, so you can compare them, but it does not judge them. The extracted netlist is the same at every corner, and a corner would scale both nets alike, so the bench is marked as one that no corner bears on. The bench fails on a missing or empty netlist, a listed cell or matched net that is not in it, a net with no capacitance and any capacitor line that it cannot read.

`signoff run signoff/primitives.toml` gave these figures for `cc_pair`. The first line is the cell as drawn before its cross links were mirrored, with the left gate's link on the lower Metal2 line and the right gate's link on the upper one.

| Layout | A | B | cap_pct |
|---|---|---|---|
| Cross links on two lines | 28.041 fF | 27.079 fF | 3.554 % |
| Cross links mirrored about the centre line | 28.072 fF | 28.090 fF | 0.063 % |
