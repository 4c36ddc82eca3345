# scirect

scirect is a UHF energy-harvesting front end for IHP SG13G2, delivered as reusable IP. Its core is a dual-path cross-connected rectifier at 900 MHz. A low-power path of five cross-coupled stages serves small inputs, a high-power path serves large ones, and a reference path with a common-gate comparator disconnects the low-power path through three switches once the output passes the reference. The paper followed is Lu et al., "A Wide Input Range Dual-Path CMOS Rectifier for RF Energy Harvesting" (IEEE Transactions on Circuits and Systems II, 2017).

The project draws its own layout primitives with klayout.db. Every rectifier stage is a cross-coupled pair whose nMOS devices sit in their own p-well, isolated from the substrate by nBuLay and an NWell ring. The p-well is tied to the stage input and the ring to the stage output, so every junction of a stage sees one stage voltage at most.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic, Netgen, KLayout, ngspice 45 and `signoff` on the PATH, and Python 3.11 or newer. The Makefile makes a virtual environment in `build/venv` and installs the package with numpy, scipy, klayout and pytest into it. gdstk is optional and unused so far.

Build every netlist and layout and sign them off:

    make

Run the tests:

    make test

`.ci/run` does both, prints `signoff/pending` and fails when `signoff run` fails.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not part of this repository. `make` runs `signoff run` on every configuration in `signoff/` (`primitives.toml` for the layout primitives, `dualpath.toml` for the block). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, fault and view that is not built or met yet, with its reason.

The specification is locked. `signoff/primitives.limits.toml` and `signoff/dualpath.limits.toml` are copies of the locked files and must not be edited, and `signoff run` compares them with the lock.

Note that signoff's LVS merges parallel devices before it compares sizes and does not compare finger counts. A layout drawn with 5 fingers of 2 um passes LVS against a schematic of 10 fingers of 1 um. The project's own finger check, which compares the extracted fingers with the schematic's `ng`, is not built yet and is listed in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `scirect/kit.py` | kit location, layer table read from the kit's KLayout layer properties, rule values read from the kit's tech file |
| `scirect/layout/` | multi-finger MOS, tap rings, isolated p-well, cross-coupled stage pair, cap_cmim array |
| `scirect/build.py` | writes every layout to `build/gds` |
| `scirect/schematic.py` | writes the xschem schematics of the MOS and cap_cmim parameter grids |
| `scirect/mim_deck.py` | writes the mim bench deck for every cap_cmim grid cell to `build/benches` |
| `xschem/` | hand-drawn schematics |
| `benches/` | benches run outside sign-off, such as the stage pair's simulation speed |
| `tests/cases/` | parameter grid and other test inputs written by the project |
| `tests/faults/` | deliberate test bugs, applied to copies only |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review table, simulation budget |

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `lvn_*`, `lvp_*`, `hvn_*`, `hvp_*` | D G S B | one multi-finger `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos` with its body ring, sizes from `tests/cases/mos_grid.csv` |
| `cmim_*` | PLUS MINUS | rows x columns equal square `cap_cmim` units, sizes from `tests/cases/cmim_grid.csv` |
| `isolated_pwell` | D G S PW NR GND | an `sg13_lv_nmos` (2 um, 2 fingers) in an isolated p-well with its p+ guard ring (PW), NWell ring with nBuLay (NR) and substrate ring (GND) |
| `cc_pair` | IN OUT A B GND | MN1 and MN2 (10 um, 10 fingers, L = 0.5 um) cross-coupled in an isolated p-well on IN, MP1 and MP2 (20 um, 20 fingers) cross-coupled in an NWell on OUT, substrate ring on GND |

The cell names of the grid read as device, total width, length and finger count, with `p` for the decimal point (`lvn_w10p00_l0p50_nf10` is a 10 um, 0.5 um, 10-finger lv nMOS).

The cap_cmim cells read as rows, columns and total capacitance (`cmim_2x3_600f` is 600 fF in two rows of three units).

## cap_cmim array

The array draws equal square MIM units on one Metal5 sheet, which is the bottom plate, under one TopMetal1 sheet, which joins every unit's Vmim field into the top plate. The unit side is the grid point nearest to the side whose capacitance, 1.5 fF/um2 times the area plus 40 aF/um times the perimeter from the kit's tech file, is the total divided by the unit count. A unit that the kit refuses (narrower than 1.14 um, under 1.3 um2, over 5625 um2 or over 8 pF) raises a `LayoutError`. Magic extracts each unit as one `cap_cmim` of the schematic's w and l.

| Port | Metal | Place |
|---|---|---|
| PLUS | TopMetal1 | strip along the top edge, beyond the bottom plate, for a TopVia1 |
| MINUS | Metal5 | strip along the bottom edge, outside the top plate, for Via4 or TopVia1 |

Put MINUS on the stage input and PLUS on the stage output. The bottom plate carries the larger capacitance to the substrate, about 6 fF on a 600 fF array, and on the first stage it then sits on GND.

The mim bench drives PLUS with 1 V AC at 1 MHz on a DC level of the corner's vdd and holds MINUS and the substrate at AC ground. It prints `c_ratio`, the capacitance the source sees on the extracted array over that of the same units as kit devices, once per grid cell in grid order. The top plate's capacitance to the substrate counts and the bottom plate's does not, as on a first-stage capacitor. `signoff run signoff/primitives.toml` gave these figures:

| Cell | Unit side | Cell area | tt | ss | ff |
|---|---|---|---|---|---|
| `cmim_1x1_2p15f` | 1.145 um | 13.2 um2 | 1.2965 | 1.2717 | 1.3263 |
| `cmim_1x1_600f` | 19.945 um | 516.5 um2 | 1.0097 | 1.0088 | 1.0108 |
| `cmim_2x2_600f` | 9.945 um | 541.6 um2 | 1.0117 | 1.0106 | 1.0130 |
| `cmim_2x3_600f` | 8.11 um | 569.4 um2 | 1.0132 | 1.0120 | 1.0147 |

The 600 fF arrays are within 1.5 % of their units. The unit at the kit's smallest size misses the 3 % limit. Its TopMetal1 must be at least 1.64 um wide over a 1.145 um MIM, so it overlaps the bottom plate's 0.6 um enclosure and reaches past it. Extracted, it adds 0.24 fF between the plates and 0.40 fF from the top plate to the substrate to a 2.15 fF unit. A bare 1.64 um TopMetal1 square over the unit, with no port strip, still added 0.14 fF and 0.24 fF (`signoff extract` on a trial layout). The smallest unit measured within the limit is the 8.11 um unit of `cmim_2x3_600f`.
