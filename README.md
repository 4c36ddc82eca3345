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
| `scirect/layout/` | multi-finger MOS, tap rings, isolated p-well, cross-coupled stage pair, common-centroid pair, cap_cmim array |
| `scirect/checks/` | the project's own layout checks: guard rings, finger counts, dummy gates (`python -m scirect.checks`) |
| `scirect/balance.py` | capacitance balance of the matched nets of pair cells, read from an extracted netlist |
| `scirect/build.py` | writes every layout to `build/gds` |
| `scirect/schematic.py` | writes the xschem schematics of the MOS, pair and cap_cmim parameter grids |
| `scirect/mim_deck.py` | writes the mim bench deck for every cap_cmim grid cell to `build/benches` |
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
| `cmim_*` | PLUS MINUS | rows x columns equal square `cap_cmim` units, sizes from `tests/cases/cmim_grid.csv` |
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

The cap_cmim cells read as rows, columns and total capacitance (`cmim_2x3_600f` is 600 fF in two rows of three units).

## cap_cmim array

The array draws equal square MIM units on one Metal5 sheet, which is the bottom plate. Each unit carries a TopMetal1 patch that ends 2 um inside every MIM edge, with a Vmim field under it. TopMetal1 bridges of the minimum width, 1.64 um, join the patches up each column and across the top row, and one more runs from the middle of the top row to the PLUS pad beyond the bottom plate. The unit side is the grid point nearest to the side whose capacitance, 1.5 fF/um2 times the area plus 40 aF/um times the perimeter from the kit's tech file, is the total divided by the unit count. Magic extracts each unit as one `cap_cmim` of the schematic's w and l.

| Port | Metal | Place |
|---|---|---|
| PLUS | TopMetal1 | 1.64 um pad above the top edge, beyond the bottom plate, for a TopVia1 |
| MINUS | Metal5 | strip along the bottom edge, outside the top plate, for Via4 or TopVia1 |

Put MINUS on the stage input and PLUS on the stage output. The bottom plate carries the larger capacitance to the substrate, about 6 fF on a 600 fF array, and on the first stage it then sits on GND.

The smallest unit is 6 um, or 54.96 fF. A unit that the kit refuses (narrower than 1.14 um, under 1.3 um2, over 5625 um2 or over 8 pF) or one under 6 um raises a `LayoutError`, the latter because its extracted parasitic exceeds the mim_value accuracy. This primitive therefore offers no capacitor under 54.96 fF, and an array of n units no total under n times 54.96 fF. You need another primitive for such a value.

The mim bench drives PLUS with 1 V AC at 1 MHz on a DC level of the corner's vdd and holds MINUS and the substrate at AC ground. It prints `c_ratio`, the capacitance the source sees on the extracted array over that of the same units as kit devices, once per grid cell in grid order. The top plate's capacitance to the substrate counts and the bottom plate's does not, as on a first-stage capacitor. `make` (which runs `signoff run signoff/primitives.toml`) gave these figures:

| Cell | Unit side | Cell area | tt | ss | ff |
|---|---|---|---|---|---|
| `cmim_1x1_54p96f` | 6 um | 75.5 um2 | 1.0144 | 1.0131 | 1.0160 |
| `cmim_1x1_600f` | 19.945 um | 516.5 um2 | 1.0051 | 1.0047 | 1.0057 |
| `cmim_2x2_600f` | 9.945 um | 541.6 um2 | 1.0071 | 1.0065 | 1.0079 |
| `cmim_2x3_600f` | 8.11 um | 569.4 um2 | 1.0076 | 1.0069 | 1.0084 |

### Smallest unit

The kit allows a 1.145 um unit, but TopMetal1 must be 1.64 um wide over it and so overlaps the bottom plate. On the earlier drawing, where one TopMetal1 sheet covered every unit, reached 0.06 um past the outer MIM edges and ended in a full-width port strip, `cmim_1x1_2p15f` read c_ratio 1.2965 at tt, 1.2717 at ss and 1.3263 at ff (`signoff run signoff/primitives.toml` on that drawing). It is kept as a test that is now refused.

Magic counts the fringe from a TopMetal1 edge to the Metal5 beyond the MIM even where the edge lies over the MIM, falling off over several um. An 8 um unit with a 1.64 um PLUS pad read these figures as the TopMetal1 edge moved inside the MIM edge:

| Inset | tt | ss | ff |
|---|---|---|---|
| 0 | 1.0230 | 1.0209 | 1.0255 |
| 0.52 um | 1.0187 | 1.0170 | 1.0208 |
| 1 um | 1.0156 | 1.0142 | 1.0173 |
| 2 um | 1.0115 | 1.0105 | 1.0127 |
| 3 um | 1.0087 | 1.0079 | 1.0097 |

The array uses 2 um. A larger inset leaves fewer Vmim on a small unit: the 6 um unit already has a single one, where the kit's cmim PCell would place 16. At this inset, bridges and one TopMetal1 sheet over the 0.6 um gaps read the same within 0.0003 on every array measured. The bridges keep every unit's patch and via field alike.

A sweep of single units, with the three 600 fF arrays, set the minimum. Below 5.64 um the TopMetal1 patch of the new drawing keeps its 1.64 um width, so the inset there is (side - 1.64 um) / 2.

| Side | Earlier tt | Earlier ss | Earlier ff | New tt | New ss | New ff |
|---|---|---|---|---|---|---|
| 1.145 um | 1.2965 | 1.2717 | 1.3263 | | | |
| 2 um | 1.1239 | 1.1132 | 1.1369 | 1.1051 | 1.0960 | 1.1161 |
| 3 um | 1.0742 | 1.0677 | 1.0821 | 1.0488 | 1.0445 | 1.0540 |
| 4 um | 1.0536 | 1.0488 | 1.0593 | 1.0284 | 1.0258 | 1.0314 |
| 5 um | 1.0418 | 1.0381 | 1.0464 | 1.0188 | 1.0171 | 1.0208 |
| 5.1 um | | | | 1.0181 | 1.0165 | 1.0201 |
| 5.2 um | | | | 1.0175 | 1.0159 | 1.0194 |
| 5.5 um | | | | 1.0158 | 1.0144 | 1.0175 |
| 6 um | 1.0343 | 1.0312 | 1.0380 | 1.0144 | 1.0131 | 1.0160 |
| 8 um | 1.0252 | 1.0229 | 1.0279 | 1.0115 | 1.0105 | 1.0127 |
| 10 um | 1.0199 | 1.0181 | 1.0221 | 1.0095 | 1.0087 | 1.0106 |
| 600 fF, 1 x 1 | 1.0097 | 1.0088 | 1.0108 | 1.0051 | 1.0047 | 1.0057 |
| 600 fF, 2 x 2 | 1.0117 | 1.0106 | 1.0130 | 1.0071 | 1.0065 | 1.0079 |
| 600 fF, 2 x 3 | 1.0132 | 1.0120 | 1.0147 | 1.0076 | 1.0069 | 1.0084 |

A single unit reads 1.02 or less at every corner from 5.2 um, and the minimum is rounded up to 6 um. Its worst corner, ff at 1.0160, leaves 1.4 % to the 1.03 limit. That margin is for the wiring that a block adds over and beside the plates, which this bench does not see. Arrays of 6 um units read less than the single unit (2 x 2: 1.0107, 1.0097, 1.0118; 2 x 3: 1.0099, 1.0090, 1.0110; 3 x 3: 1.0091, 1.0083, 1.0101 at tt, ss and ff).

The inset and sweep tables and the arrays of 6 um units come from `signoff run signoff/sweep.toml --only spec -v` in a scratch copy of the project, after `scirect.build`, `scirect.schematic` and `scirect.mim_deck` had written the cells of a sweep grid and `signoff/sweep.toml` had listed them with the mim bench. The new columns ran the committed drawing with the minimum side lowered to the kit's. The inset table ran a trial drawing with one TopMetal1 sheet and the PLUS pad.

