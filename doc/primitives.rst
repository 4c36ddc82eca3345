Layout primitives
=================

The rectifier is built from a few layout primitives that the project draws
itself with klayout.db. Each primitive is a Python generator in
``scirect.layout`` that takes its sizes as parameters, reads every rule value
from the kit's tech file and raises a ``LayoutError`` for a size it cannot
draw. No kit PCell geometry enters a primitive. The kit's PCells are drawn only
to compare with, as the section Comparison with the kit's PCells describes.

You get signed-off cells from parameter grids. Each grid is a CSV file in
``tests/cases/``, and ``make gds`` draws one cell per row into ``build/gds``.
``scirect.schematic`` writes the matching schematic of every row, and
``signoff/primitives.toml`` lists every cell, so that ``make`` runs the kit's
DRC, LVS and extraction and the project's own layout checks on it. The
isolated p-well and the stage pair are drawn once, at their default sizes,
against the hand-drawn schematics in ``xschem/``. A size that no grid lists is
not signed off. To use one, add its row to the grid and its cell to the list in
``signoff/primitives.toml``. ``tests/test_config.py`` fails when the two
differ.

You can also call a generator directly. Each returns a canvas whose ``cell`` is
the drawn cell and whose ``ports`` map every port name to a list of its
(metal, box) pairs.
Every port is a pin shape with a text label of its name on the metal's pin and
text layers.

.. code-block:: python

   from scirect.build import new_layout
   from scirect.grid import MosEntry
   from scirect.layout import cells

   canvas = cells.mos_cell(new_layout(), MosEntry("sg13_lv_nmos", 10.0, 0.5, 10))
   canvas.layout.write("lvn_w10p00_l0p50_nf10.gds")

Multi-finger MOS
----------------

A grid cell holds one multi-finger transistor inside its body ring. The
fingers share their diffusion. Counting the diffusion columns from 0 at the
left, the sources sit on the even columns and the drains on the odd ones. A
poly bar above the row joins the gates and carries a row of contacts under a
Metal1 strap, which is the port G. The source columns run down in Metal1 to a
strap below the row, which is the port S. Each drain column has a Via1 up to a
Metal2 strap across the middle of the fingers, which is the port D. A finger
narrower than a contact landing, 0.3 um, gets a square landing of diffusion at
each column.

The body ring is a closed p+ ring for an nMOS. A pMOS gets an n+ ring and an
NWell that covers the ring and everything inside it. An hv device gets
ThickGateOx over the ring and everything inside it.

.. list-table:: Ports of a MOS grid cell
   :header-rows: 1
   :widths: 10 12 48

   * - Port
     - Metal
     - Place
   * - D
     - Metal2
     - strap across the middle of the fingers, over every drain column
   * - G
     - Metal1
     - strap over the gate bar, above the row
   * - S
     - Metal1
     - strap below the row, joined to every source column
   * - B
     - Metal1
     - bottom side of the body ring

.. list-table:: Parameters of ``mos_cell`` (a ``MosEntry``)
   :header-rows: 1
   :widths: 10 30 60

   * - Name
     - Meaning
     - Limits the generator enforces
   * - ``device``
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos`` or
       ``sg13_hv_pmos``
     - Any other name raises a ``KitError``.
   * - ``w``
     - total width in um, shared equally by the fingers
     - W / nf is at least the kit's minimum finger width (0.15 um for lv,
       0.30 um for hv devices) and lies on the 0.005 um grid.
   * - ``l``
     - gate length in um
     - At least the kit's minimum length (0.13 um for lv devices, 0.45 um for
       ``sg13_hv_nmos``, 0.40 um for ``sg13_hv_pmos``), on the 0.005 um grid.
   * - ``nf``
     - number of fingers
     - A whole number of at least 1.

The grid reader also refuses a W or L with more than two decimals, because the
cell name could not tell it apart, and a row that names a cell twice.

The grid ``tests/cases/mos_grid.csv`` signs off these ten cells. The cell name
reads as device, total width, length and finger count, with ``p`` for the
decimal point.

.. list-table:: MOS grid
   :header-rows: 1

   * - Cell
     - Device
     - W
     - L
     - nf
   * - ``lvn_w0p15_l0p13_nf1``
     - ``sg13_lv_nmos``
     - 0.15 um
     - 0.13 um
     - 1
   * - ``lvn_w10p00_l0p50_nf10``
     - ``sg13_lv_nmos``
     - 10 um
     - 0.5 um
     - 10
   * - ``lvn_w20p00_l1p00_nf20``
     - ``sg13_lv_nmos``
     - 20 um
     - 1 um
     - 20
   * - ``lvp_w0p30_l0p13_nf2``
     - ``sg13_lv_pmos``
     - 0.3 um
     - 0.13 um
     - 2
   * - ``lvp_w20p00_l0p50_nf20``
     - ``sg13_lv_pmos``
     - 20 um
     - 0.5 um
     - 20
   * - ``lvp_w40p00_l1p00_nf40``
     - ``sg13_lv_pmos``
     - 40 um
     - 1 um
     - 40
   * - ``hvn_w0p30_l0p45_nf1``
     - ``sg13_hv_nmos``
     - 0.3 um
     - 0.45 um
     - 1
   * - ``hvn_w4p00_l1p00_nf4``
     - ``sg13_hv_nmos``
     - 4 um
     - 1 um
     - 4
   * - ``hvp_w0p60_l0p40_nf2``
     - ``sg13_hv_pmos``
     - 0.6 um
     - 0.4 um
     - 2
   * - ``hvp_w4p00_l1p00_nf4``
     - ``sg13_hv_pmos``
     - 4 um
     - 1 um
     - 4

Isolated p-well
---------------

The isolated p-well holds one nMOS in a p-well of its own, so that you can tie
the well to a node other than the substrate. A closed p+ guard ring around the
device ties the p-well. Around it, a closed NWell ring with n+ taps sits on
nBuLay, which reaches under the ring and closes the well from below. A p+ ring
outside ties the substrate. The device is drawn as in a MOS grid cell, and its
source is not tied to the well, so you connect S and PW as your circuit needs.
An hv nMOS gets the thick-oxide margins and ThickGateOx over everything out to
its substrate ring, which it covers.

.. list-table:: Ports of ``isolated_pwell``
   :header-rows: 1
   :widths: 10 12 48

   * - Port
     - Metal
     - Place
   * - D
     - Metal2
     - drain strap across the middle of the fingers
   * - G
     - Metal1
     - gate strap above the row
   * - S
     - Metal1
     - source strap below the row
   * - PW
     - Metal1
     - bottom side of the p+ guard ring, the p-well
   * - NR
     - Metal1
     - bottom side of the n+ taps of the NWell ring, with the nBuLay below
   * - GND
     - Metal1
     - bottom side of the substrate ring

.. list-table:: Parameters of ``isolated_pwell_cell``
   :header-rows: 1
   :widths: 10 30 60

   * - Name
     - Meaning
     - Limits the generator enforces
   * - ``device``
     - ``sg13_lv_nmos`` (default) or ``sg13_hv_nmos``
     - A pMOS raises a ``LayoutError``, because the well holds nMOS only.
   * - ``w``
     - total width in um, default 2.0
     - as for a MOS grid cell
   * - ``l``
     - gate length in um, default 0.13
     - as for a MOS grid cell
   * - ``nf``
     - number of fingers, default 2
     - as for a MOS grid cell
   * - ``name``
     - cell name, default ``isolated_pwell``
     -

Sign-off covers the cell ``isolated_pwell`` at its default sizes, against
``xschem/isolated_pwell.sch``. The own guard-ring check tests that both of its
rings are closed.

Cross-coupled stage pair
------------------------

The stage pair ``cc_pair`` is one stage of the low-power rectifier path. MN1
and MN2 are cross-coupled in an isolated p-well on IN, and MP1 and MP2 are
cross-coupled in an NWell on OUT. The NWell of the pMOS merges with the
isolation ring of the p-well, so the ring is on OUT too, and every junction of
the stage sees one stage voltage at most. The nMOS sources are strapped to the
p+ guard ring and the pMOS sources to the NWell ring. A p+ ring outside ties
the substrate to GND.

The drains of MN1 and MP1 meet on a Metal3 trunk, node A, and those of MN2 and
MP2 on a second trunk, node B. Each gate reaches the other side's trunk through
two Metal2 lines above its gate strap. The right-hand devices are drawn as
mirror images of the left-hand ones, so the cell is its own mirror image about
its centre line, with A and B exchanged, except where the cross links cross.
There one link dips to Metal1. The nMOS links cross A over B and the pMOS links
B over A, so that the dip weighs on both nets alike. nBuLay is drawn under the
pMOS well too, because the kit generates it there anyway and a gap to the drawn
layer would break the same-net spacing rule. It starts no lower than the pMOS
well, so that none of it lies outside both the NWell and the p-well window.

.. list-table:: Ports of ``cc_pair``
   :header-rows: 1
   :widths: 10 12 48

   * - Port
     - Metal
     - Place
   * - IN
     - Metal1
     - bottom side of the p+ guard ring, the p-well and the nMOS sources
   * - OUT
     - Metal1
     - bottom side of the n+ taps of the NWell ring, the NWell and the pMOS
       sources
   * - A
     - Metal3
     - bottom end of the left trunk, drains of MN1 and MP1, gates of MN2 and
       MP2
   * - B
     - Metal3
     - bottom end of the right trunk, drains of MN2 and MP2, gates of MN1 and
       MP1
   * - GND
     - Metal1
     - bottom side of the substrate ring

.. list-table:: Parameters of ``cc_pair_cell``
   :header-rows: 1
   :widths: 10 30 60

   * - Name
     - Meaning
     - Limits the generator enforces
   * - ``nmos``
     - (W, L, nf) of each of MN1 and MN2, default (10, 0.5, 10)
     - as for an ``sg13_lv_nmos`` grid cell
   * - ``pmos``
     - (W, L, nf) of each of MP1 and MP2, default (20, 0.5, 20)
     - as for an ``sg13_lv_pmos`` grid cell. Each Metal3 trunk, placed at the
       centre of an nMOS drain strap, must land on the pMOS drain strap
       above, or the generator raises a ``LayoutError``.
   * - ``name``
     - cell name, default ``cc_pair``
     -

Sign-off covers ``cc_pair`` at its default sizes, against
``xschem/cc_pair.sch``. The balance bench measures A against B, and the own
checks test its guard rings, the well nodes of its extracted netlist and its
60 fingers.

Common-centroid pair
--------------------

The common-centroid pair holds two matched transistors, A and B, in one
diffusion row inside a body ring. Each device has nf fingers, and nf must be a
multiple of 4. The row is split into quarters of nf/2 fingers in the order A,
B, B, A, so the two devices share one centroid. Every quarter begins and ends
on the common source S. A dummy gate at each end of the row gives the outer
fingers the same neighbours as the inner ones.

Each quarter's gates are joined by a poly bar with a Metal1 strap above the
row. The drains are Metal1 columns. Each pair of nets runs on two Metal2 tracks
across the whole row, the drains over the fingers and the gates over the
straps. The tracks swap places twice, at the A/B boundaries. At one swap a net
bridges on Metal3, and at the other it jogs on Metal2, so DA and DB (and GA and
GB) each run the same length of Metal2 on each track. Each net has its Via1 on
the near track over its own quarters and runs on the far track over the other
net's quarters.

Each dummy gate is one finger of the pair's finger width and length. Both its
diffusions are on S. The inner one is the row's end source column, and the
outer one is strapped to S. Below the row its poly runs under the source strap
to a poly contact of its own, tied by Metal1 down to the body ring. Each dummy
therefore has gate and body on B and drain and source on S. The schematic
lists MA, MB and the dummies MD1 and MD2, and signoff's LVS compares them like
any other device.

The body ring is a p+ ring for an nMOS pair. A pMOS pair gets an n+ ring in an
NWell that covers the ring and everything inside it. An hv pair gets
ThickGateOx over the same area.

.. list-table:: Ports of a ``centroid_*`` cell
   :header-rows: 1
   :widths: 10 12 48

   * - Port
     - Metal
     - Place
   * - DA
     - Metal2
     - near drain track over the left A quarter, drain of A
   * - DB
     - Metal2
     - near drain track over the B quarters, drain of B
   * - GA
     - Metal2
     - near gate track over the left A quarter, gate of A
   * - GB
     - Metal2
     - near gate track over the B quarters, gate of B
   * - S
     - Metal1
     - common source strap below the row, with both diffusions of each dummy
   * - B
     - Metal1
     - bottom side of the body ring, with the dummy gates (p+ ring for nMOS,
       NWell with n+ ring for pMOS)

.. list-table:: Parameters of ``centroid_cell`` (a ``PairEntry``)
   :header-rows: 1
   :widths: 10 30 60

   * - Name
     - Meaning
     - Limits the generator enforces
   * - ``device``
     - one of the four kit MOS devices, used for A, B and the dummies
     - Any other name raises a ``KitError``.
   * - ``w``
     - total width of each of A and B in um
     - W / nf as for a MOS grid cell
   * - ``l``
     - gate length in um
     - as for a MOS grid cell
   * - ``nf``
     - fingers of each of A and B
     - A whole multiple of 4, at least 4. The schematic writer refuses any
       other nf as well.

The generator also refuses a finger pitch below the 0.5 um that a track swap
needs. The pitch is at least L + 0.38 um, so every length the kit allows meets
it. The grid
``tests/cases/pair_grid.csv`` signs off these five cells. The cell name is
``centroid_`` followed by the MOS name of one device.

.. list-table:: Common-centroid grid
   :header-rows: 1

   * - Cell
     - Device
     - W of each device
     - L
     - nf of each device
   * - ``centroid_lvn_w4p00_l1p00_nf4``
     - ``sg13_lv_nmos``
     - 4 um
     - 1 um
     - 4
   * - ``centroid_lvn_w2p00_l0p13_nf8``
     - ``sg13_lv_nmos``
     - 2 um
     - 0.13 um
     - 8
   * - ``centroid_lvp_w8p00_l0p50_nf8``
     - ``sg13_lv_pmos``
     - 8 um
     - 0.5 um
     - 8
   * - ``centroid_hvn_w2p00_l2p00_nf4``
     - ``sg13_hv_nmos``
     - 2 um
     - 2 um
     - 4
   * - ``centroid_hvp_w4p00_l1p00_nf4``
     - ``sg13_hv_pmos``
     - 4 um
     - 1 um
     - 4

Pair balance
------------

The two matched nets of a pair must see the same capacitance, or a
differential signal turns partly into a common-mode one. The balance bench
(``benches/balance.py``, row ``pair_balance``) reads the extracted netlist of
every pair cell and prints, for each matched pair of nets,
``cap_pct`` = 100 x \|C1 - C2\| / min(C1, C2). C1 and C2 are the sums of every
extracted capacitor between that net and any other net. A capacitor between
the two matched nets counts in both sums. Dividing by the smaller sum gives the
larger figure of the two usual choices. The row's limit is 2 %.

.. list-table::
   :header-rows: 1

   * - Cell kind
     - Matched nets
   * - ``cc_pair``
     - A and B
   * - ``centroid_*``
     - DA and DB, GA and GB

The figure holds wiring capacitance only. Junction capacitance is bias
dependent and is computed by the device model from AS, AD, PS and PD. The
bench prints the diffusion area and perimeter that each net carries next to
its capacitance, so you can compare them, but it does not judge them. The
extracted netlist is the same at every corner, and a corner would scale both
nets alike, so the bench is marked as one that no corner bears on. The bench
fails on a missing or empty netlist, a listed cell or matched net that is not
in it, a net with no capacitance and any capacitor line that it cannot read.

``signoff run signoff/primitives.toml`` gave these figures for ``cc_pair``.
The first line is the cell as drawn before its cross links were mirrored, with
the left gate's link on the lower Metal2 line and the right gate's link on the
upper one. The second line is the cell as drawn now, from the run of ``make``
below.

.. list-table:: ``cc_pair``
   :header-rows: 1

   * - Layout
     - A
     - B
     - cap_pct
   * - Cross links on two lines
     - 28.041 fF
     - 27.079 fF
     - 3.554 %
   * - Cross links mirrored about the centre line
     - 28.072 fF
     - 28.090 fF
     - 0.0631 %

``make``, which ran ``signoff run signoff/primitives.toml`` on main after the
centroid and cap_cmim work was merged, gave these figures for the
common-centroid pairs. The bench prints them in
``build/signoff/primitives/spec/balance/tt/command.log``.

.. list-table:: Common-centroid pairs
   :header-rows: 1

   * - Cell
     - DA
     - DB
     - cap_pct DA/DB
     - GA
     - GB
     - cap_pct GA/GB
   * - ``centroid_lvn_w4p00_l1p00_nf4``
     - 4.283 fF
     - 4.282 fF
     - 0.0367 %
     - 5.951 fF
     - 5.892 fF
     - 0.9901 %
   * - ``centroid_lvn_w2p00_l0p13_nf8``
     - 4.580 fF
     - 4.580 fF
     - 0.0090 %
     - 5.413 fF
     - 5.346 fF
     - 1.2629 %
   * - ``centroid_lvp_w8p00_l0p50_nf8``
     - 5.758 fF
     - 5.754 fF
     - 0.0567 %
     - 7.509 fF
     - 7.450 fF
     - 0.7875 %
   * - ``centroid_hvn_w2p00_l2p00_nf4``
     - 7.801 fF
     - 7.803 fF
     - 0.0213 %
     - 10.548 fF
     - 10.490 fF
     - 0.5502 %
   * - ``centroid_hvp_w4p00_l1p00_nf4``
     - 4.282 fF
     - 4.280 fF
     - 0.0367 %
     - 5.924 fF
     - 5.866 fF
     - 0.9900 %

Every pair meets the 2 % limit. The worst, 1.2629 % on the gates of
``centroid_lvn_w2p00_l0p13_nf8``, leaves 0.74 % to it. The drains differ by
4 aF at most. GA carries 58 to 67 aF more than GB in every cell, and the excess
comes from the A B B A order. The outer ends of GA's gate bars face the body
ring, which is on B, while the inner ends of the two B quarters face each other
on the same net.

cap_cmim array
--------------

The array draws equal square MIM units on one Metal5 sheet, which is the
bottom plate. Each unit carries a TopMetal1 patch that ends 2 um inside every
MIM edge, with a Vmim field under it. TopMetal1 bridges of the minimum width,
1.64 um, join the patches up each column and across the top row, and one more
runs from the middle of the top row to the PLUS pad beyond the bottom plate.
The unit side is the grid point nearest to the side whose capacitance,
1.5 fF/um2 times the area plus 40 aF/um times the perimeter from the kit's tech
file, is the total divided by the unit count. Magic extracts each unit as one
``cap_cmim`` of the schematic's w and l.

.. list-table:: Ports of a ``cmim_*`` cell
   :header-rows: 1
   :widths: 10 12 48

   * - Port
     - Metal
     - Place
   * - PLUS
     - TopMetal1
     - 1.64 um pad above the top edge, beyond the bottom plate, for a TopVia1
   * - MINUS
     - Metal5
     - strip along the bottom edge, outside the top plate, for Via4 or TopVia1

Put MINUS on the stage input and PLUS on the stage output. The bottom plate
carries the larger capacitance to the substrate, about 6 fF on a 600 fF array,
and on the first stage it then sits on GND.

.. list-table:: Parameters of ``cmim_cell`` (a ``CmimEntry``)
   :header-rows: 1
   :widths: 10 30 60

   * - Name
     - Meaning
     - Limits the generator enforces
   * - ``rows``
     - rows of units
     - A whole number of at least 1.
   * - ``columns``
     - columns of units
     - A whole number of at least 1.
   * - ``total_ff``
     - total capacitance in fF, shared equally by the units
     - Positive. The unit side it gives, rounded to the 0.005 um grid, must be
       at least 6 um, which is 54.96 fF a unit. The unit must also stay within
       the kit's limits of 5625 um2 and 1 fF to 8 pF, which a 72.975 um side
       meets and a 72.98 um side does not. The kit's minimum width of
       1.14 um, its minimum area of 1.3 um2 and its largest side of 1000 um
       do not bind, because the 6 um minimum and the 8 pF limit come first.

The grid reader refuses a row that names a cell twice. The cell name reads as
rows, columns and total capacitance, with ``p`` for the decimal point
(``cmim_2x3_600f`` is 600 fF in two rows of three units). The grid
``tests/cases/cmim_grid.csv`` signs off the four cells in the table below, and
the mim bench (``scirect.mim_deck``, row ``mim_value``) measures each of them.

The mim bench drives PLUS with 1 V AC at 1 MHz on a DC level of the corner's
vdd and holds MINUS and the substrate at AC ground. It prints ``c_ratio``, the
capacitance the source sees on the extracted array over that of the same units
as kit devices, once per grid cell in grid order. The top plate's capacitance
to the substrate counts and the bottom plate's does not, as on a first-stage
capacitor. The row's limits are 0.97 and 1.03. ``make`` (which runs
``signoff run signoff/primitives.toml``) gave these figures:

.. list-table:: c_ratio of the cap_cmim grid
   :header-rows: 1

   * - Cell
     - Unit side
     - Cell area
     - tt
     - ss
     - ff
   * - ``cmim_1x1_54p96f``
     - 6 um
     - 75.5 um2
     - 1.0144
     - 1.0131
     - 1.0160
   * - ``cmim_1x1_600f``
     - 19.945 um
     - 516.5 um2
     - 1.0051
     - 1.0047
     - 1.0057
   * - ``cmim_2x2_600f``
     - 9.945 um
     - 541.6 um2
     - 1.0071
     - 1.0065
     - 1.0079
   * - ``cmim_2x3_600f``
     - 8.11 um
     - 569.4 um2
     - 1.0076
     - 1.0069
     - 1.0084

Smallest unit
~~~~~~~~~~~~~

The smallest unit is 6 um, or 54.96 fF. A unit that the kit refuses (narrower
than 1.14 um, under 1.3 um2, over 5625 um2 or over 8 pF) or one under 6 um
raises a ``LayoutError``, the latter because its extracted parasitic exceeds
the mim_value accuracy. This primitive therefore offers no capacitor under
54.96 fF, and an array of n units no total under n times 54.96 fF. You need
another primitive for such a value.

The kit allows a 1.145 um unit, but TopMetal1 must be 1.64 um wide over it and
so overlaps the bottom plate. On the earlier drawing, where one TopMetal1 sheet
covered every unit, reached 0.06 um past the outer MIM edges and ended in a
full-width port strip, ``cmim_1x1_2p15f`` read c_ratio 1.2965 at tt, 1.2717 at
ss and 1.3263 at ff (``signoff run signoff/primitives.toml`` on that drawing).
It is kept as a test that is now refused.

Magic counts the fringe from a TopMetal1 edge to the Metal5 beyond the MIM
even where the edge lies over the MIM, falling off over several um. An 8 um
unit with a 1.64 um PLUS pad read these figures as the TopMetal1 edge moved
inside the MIM edge:

.. list-table:: c_ratio of an 8 um unit against the TopMetal1 inset
   :header-rows: 1

   * - Inset
     - tt
     - ss
     - ff
   * - 0
     - 1.0230
     - 1.0209
     - 1.0255
   * - 0.52 um
     - 1.0187
     - 1.0170
     - 1.0208
   * - 1 um
     - 1.0156
     - 1.0142
     - 1.0173
   * - 2 um
     - 1.0115
     - 1.0105
     - 1.0127
   * - 3 um
     - 1.0087
     - 1.0079
     - 1.0097

The array uses 2 um. A larger inset leaves fewer Vmim on a small unit. The
6 um unit already has a single one, where the kit's cmim PCell would place 16.
At this inset, bridges and one TopMetal1 sheet over the 0.6 um gaps read the
same within 0.0003 on every array measured. The bridges keep every unit's
patch and via field alike.

A sweep of single units, with the three 600 fF arrays, set the minimum. Below
5.64 um the TopMetal1 patch of the new drawing keeps its 1.64 um width, so the
inset there is (side - 1.64 um) / 2.

.. list-table:: c_ratio of single units and 600 fF arrays, earlier and new drawing
   :header-rows: 1

   * - Side
     - Earlier tt
     - Earlier ss
     - Earlier ff
     - New tt
     - New ss
     - New ff
   * - 1.145 um
     - 1.2965
     - 1.2717
     - 1.3263
     -
     -
     -
   * - 2 um
     - 1.1239
     - 1.1132
     - 1.1369
     - 1.1051
     - 1.0960
     - 1.1161
   * - 3 um
     - 1.0742
     - 1.0677
     - 1.0821
     - 1.0488
     - 1.0445
     - 1.0540
   * - 4 um
     - 1.0536
     - 1.0488
     - 1.0593
     - 1.0284
     - 1.0258
     - 1.0314
   * - 5 um
     - 1.0418
     - 1.0381
     - 1.0464
     - 1.0188
     - 1.0171
     - 1.0208
   * - 5.1 um
     -
     -
     -
     - 1.0181
     - 1.0165
     - 1.0201
   * - 5.2 um
     -
     -
     -
     - 1.0175
     - 1.0159
     - 1.0194
   * - 5.5 um
     -
     -
     -
     - 1.0158
     - 1.0144
     - 1.0175
   * - 6 um
     - 1.0343
     - 1.0312
     - 1.0380
     - 1.0144
     - 1.0131
     - 1.0160
   * - 8 um
     - 1.0252
     - 1.0229
     - 1.0279
     - 1.0115
     - 1.0105
     - 1.0127
   * - 10 um
     - 1.0199
     - 1.0181
     - 1.0221
     - 1.0095
     - 1.0087
     - 1.0106
   * - 600 fF, 1 x 1
     - 1.0097
     - 1.0088
     - 1.0108
     - 1.0051
     - 1.0047
     - 1.0057
   * - 600 fF, 2 x 2
     - 1.0117
     - 1.0106
     - 1.0130
     - 1.0071
     - 1.0065
     - 1.0079
   * - 600 fF, 2 x 3
     - 1.0132
     - 1.0120
     - 1.0147
     - 1.0076
     - 1.0069
     - 1.0084

A single unit reads 1.02 or less at every corner from 5.2 um, and the minimum
is rounded up to 6 um. Its worst corner, ff at 1.0160, leaves 1.4 % to the
1.03 limit. That margin is for the wiring that a block adds over and beside the
plates, which this bench does not see. Arrays of 6 um units read less than the
single unit. At tt, ss and ff the 2 x 2 array read 1.0107, 1.0097 and 1.0118,
the 2 x 3 array 1.0099, 1.0090 and 1.0110, and the 3 x 3 array 1.0091, 1.0083
and 1.0101.

The inset and sweep tables and the arrays of 6 um units come from
``signoff run signoff/sweep.toml --only spec -v`` in a scratch copy of the
project, after ``scirect.build``, ``scirect.schematic`` and
``scirect.mim_deck`` had written the cells of a sweep grid and
``signoff/sweep.toml`` had listed them with the mim bench. The new columns ran
the committed drawing with the minimum side lowered to the kit's. The inset
table ran a trial drawing with one TopMetal1 sheet and the PLUS pad.

Comparison with the kit's PCells
--------------------------------

Every device of the MOS grid and every array of the cap_cmim grid is compared
with the SG13_dev PCell of the same device and size, which the kit draws in
KLayout. The PCell is drawn only for this comparison, and none of its geometry
enters a project layout.

Running it
~~~~~~~~~~

Draw the project's layouts and the PCells, then compare them:

.. code-block:: sh

   make gds pcell
   build/venv/bin/python -m scirect.pcell

``make pcell`` runs ``scripts/pcell_draw.py`` in batch KLayout with the kit's
KLayout folder on ``KLAYOUT_PATH`` and writes ``build/pcell/NAME.gds`` for each
entry of both grids. The command exits with 1 when a quantity differs beyond
its tolerance and with 2 when a layout, a layer or a grid file is missing or
unreadable. ``tests/test_pcell.py`` runs the same comparison on every grid
entry.

The MOS PCells take ``w`` as the total width and divide it by ``ng``, so the
grid's total width is passed unchanged. The 40-finger pMOS is drawn with
``w='40u'``, ``l='1u'`` and ``ng='40'``. A cap_cmim entry is compared with one
``cmim`` PCell whose ``w`` and ``l`` are the unit side that the array
generator chose for it.

What is compared
~~~~~~~~~~~~~~~~

The comparison of a MOS entry measures the transistor only. The device's
diffusion is every Activ polygon that a GatPoly shape crosses, so the body
ring, which no gate crosses, drops out. The gates are GatPoly over that
diffusion. A contact counts when it lies inside the diffusion, which leaves out
the contacts on the gate bar and on the ring. The contacts are grouped into
columns by their centre. A cap_cmim entry is compared by its MIM area per unit,
and the array must hold as many MIM units as its grid row asks for.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Quantity
     - Layers
     - Tolerance
     - Reason
   * - gate count
     - GatPoly over Activ
     - exact
     - A missing or extra finger is a different device.
   * - gate area
     - GatPoly over Activ
     - exact
     - Both drawings put every gate edge on the 5 nm grid, so a real difference
       is at least one grid step along a gate edge.
   * - active area
     - Activ crossed by a gate
     - one 5 nm step at each of the 2 nf contact-to-gate gaps (across the
       finger) and at each of the 2 ends (across the finger or, if wider, the
       contact landing)
     - Minimum rules (Cnt_f, or Cnt_c plus Gat_d beside a narrow finger, and
       Cnt_c at the ends) place these edges, and a generator may round each to
       the grid its own way.
   * - contact columns
     - Cont inside the diffusion
     - exact
     - A multi-finger device has nf + 1 source and drain columns.
   * - contacts per column, fewest and most
     - Cont inside the diffusion
     - exact
     - The kit's contact pitch (Cnt_a plus Cnt_b) between the Cnt_c enclosures
       sets the count, and one contact more or less is a whole pitch.
   * - MIM area per unit, smallest and largest
     - MIM
     - exact
     - Both drawings put the unit's edges on the grid.

Narrow fingers
~~~~~~~~~~~~~~

The kit's MOS PCells draw no contact when a finger is narrower than 0.3 um
and not a multiple of 10 nm. In a trial draw of single-finger ``nmos`` PCells
at L = 0.13 um, the 0.155, 0.165 and 0.295 um fingers had no contact, while
the 0.15 and 0.25 um fingers had theirs. ``test_broken_narrow_pcell_is_refused``
repeats the 0.155 um case and shows that the comparison stops on it, because
the PCell's layout has no Cont layer.

The grid's 0.15 um finger is a multiple of 10 nm. Its PCell has one contact in
each 0.3 um landing, all on the 5 nm grid, and it agrees with the project's
drawing in every quantity.

Result
~~~~~~

Every MOS entry agrees with its PCell in every quantity, the active area
included, with no difference at all. Each of the four cap_cmim entries has the
PCell's MIM area in every unit. The table below is made by
``build/venv/bin/python -m scirect.pcell --table > doc/pcell_table.rst``
after ``make gds pcell``.

.. include:: pcell_table.rst

Own layout checks
-----------------

The LVS of signoff merges parallel devices before it compares sizes and does
not compare finger counts. A layout drawn with 5 fingers of 2 um passes LVS
against a schematic of 10 fingers of 1 um. An NWell ring with a gap around an
isolated p-well also passes the kit's DRC and LVS, and so does a well pocket
that nothing ties. The project's own checks in ``scirect.checks`` cover these,
and the dummy gates of the common-centroid pairs as well. ``make check`` runs
them on every configuration in ``signoff/`` that has a laid-out cell. It
extracts the cells of each such configuration with ``signoff extract`` and
runs all three checks on them (``python -m scirect.checks all CONFIG``). A
configuration whose cells all have ``layout = ""`` is printed as not laid
out, and one that gives no layout for a cell fails.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - Passes when
   * - ``guard_ring``
     - every p-well over nBuLay lies in a closed NWell ring with nBuLay under
       it, a closed p+ ring (Activ with pSD) encloses all its devices, each
       ring has at least one contact, the closed isolated p-wells hold every
       nMOS finger that the schematic puts on a body other than the
       substrate, and the cell's extracted netlist has no floating well node
   * - ``fingers``
     - the extracted fingers of every device (same model, gate, body, source
       and drain in either order, L) number the schematic's ``ng`` times
       ``m``, each finger has the schematic's width W / ``ng``, and where two
       or more schematic devices share these, each lies in a diffusion island
       of its own with its ``ng`` times ``m`` fingers
   * - ``dummies``
     - in a common-centroid cell of ``tests/cases/pair_grid.csv``, the first
       and last gate of every diffusion row and the bottom and top gate of
       every column are on the port B, and the diffusion on each side of every
       gate on B is on B or on a net that the fingers of both matched devices
       touch (S in the drawn pairs)

The command prints one line per cell and check. A check with nothing to check
says so on its line (``N/A``), such as the dummy check of a cell that is not a
listed pair. A missing or unreadable input fails, and so does a crash.

The finger check reads a hierarchical schematic, such as a path made of five
stage subcircuits, and flattens it as ngspice does. A net inside an instance
takes the name that ``signoff extract`` gives it in the flat netlist, so that
``n`` inside ``x1`` is ``x1_n``. Net names are compared without regard to case,
and ``GND`` is the same net as ``0``.

Two schematic devices with the same nets and L share one key, and the
extracted netlist carries no geometry, so fingers moved from one to the
other leave every count unchanged. For such a key the finger check reads the
layout too (``build/gds/CELL.gds``, or ``--layout`` for the ``fingers``
command). It names the poly and the diffusion beside every gate by the metal
labels, counts the key's fingers in each diffusion island and compares these
counts with the devices' ``ng`` times ``m``. Two devices of 4 fingers drawn as
two rows of 4 pass, and the same rows against a schematic of 5 and 3 fail.
The check fails as undecided when a net of the key has no label, when the
devices share an island or spread over more islands than there are devices,
or when the labels find another number of fingers than the extracted netlist.
Dummy gates, whose source and drain are one net, are counted by key only,
because the two dummies of a pair lie in the pair's own diffusion row. No
cell of the project has parallel devices other than these dummies.

Isolated wells
~~~~~~~~~~~~~~

The schematic decides which nMOS need an isolated p-well. The guard-ring
check reads the cell's schematic netlist, flattened as for the finger check,
and counts the nMOS fingers whose body is not the substrate net. The
substrate is ``GND`` when the cell has a ``GND`` port. A cell without one,
such as a grid device with its body port ``B``, has its substrate on the body
net that all its nMOS share, and a cell with nMOS on several bodies and no
``GND`` port fails, because the substrate cannot be told. The layout must
then hold at least as many gates in closed isolated p-wells as those fingers,
in at least one such well per body net. A stage drawn with neither nBuLay
nor NWell therefore fails (``the schematic puts 2 nMOS fingers on bodies
other than the substrate net GND (2 on PW), but the layout has 0 gates in 0
closed isolated p-wells``), where a check that looked for nBuLay alone would
have found nothing to check. An nMOS on ``GND`` may sit in an isolated well
too, as the first stage of each path does.

A ring counts as contacted when at least one Cont lies on the Activ of the p+
ring, and at least one Cont lies on n+ Activ over the NWell polygon that
forms the NWell ring. A ring with a single contact passes, and one with none
fails.

Dummies
~~~~~~~

A column is two or more gates of different rows that overlap in x. A
single-row pair, such as every pair of the grid, has no column, and its line
says so. In a two-dimensional array each column must end in a dummy at the
bottom and at the top, so a 2 x 2 cross without dummy rows above and below
fails. Every gate on B is taken as a dummy. The check probes the diffusion
just left and just right of it, and fails a dummy whose diffusion is
unlabelled (floating), lies on a drain or gate net that only one matched
device uses, lies on a net that no matched finger touches, or is missing. A
row or column whose gates overlap cannot be ordered and fails.

Floating wells
~~~~~~~~~~~~~~

Magic gives every well region its own node. The extracted netlist ends a node
that has no DC path with an ``Rfloat`` line of 1e15 ohm to ``0``, and ties the
substrate of a cell without a substrate tap through an ``Rsubstrate`` line of
1 mOhm. The guard-ring check reads ``build/extracted/CELL.spice`` and fails on
every node that nothing ties. That is a node that an ``Rfloat`` line ends,
which is no port of the cell and which no other resistor line reaches. A
device terminal does not tie a node, because the body of a device in an untied
well floats with the well. A node that lies on parasitic capacitors only fails
too, with or without an ``Rfloat`` line. The message names the cell, the node
and the netlist, for example ``cc_pair: floating well node well_30_17_3_28 in
build/extracted/cc_pair.spice, ended by Rfloat0 and tied by nothing else``.

An ``Rfloat`` line that does not run from a node to ``0``, a value that is not
a number and any line other than a device, a parasitic capacitor or a resistor
fail the check, and so does a missing netlist.

Faults
~~~~~~

Five faults in ``signoff/primitives.toml`` each plant a layout bug that only
these checks catch. Each is a patch in ``tests/faults/`` that signoff applies
to a copy of the project, rebuilds with ``make gds`` and judges by running
``make check``, which must fail and print the text in the last column.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Fault
     - What the patch plants
     - What ``make check`` must print
   * - ``no_guard_ring``
     - The NWell ring of every isolated p-well is opened by a 1 um gap on its
       left side. The n+ taps and contacts in and beside the gap go too, so
       that the layout stays clean in the kit's DRC and LVS.
     - ``layer NWell ring around the p-well``
   * - ``no_guard_ring_pplus``
     - The p+ guard ring of every isolated p-well is opened by a 1 um gap on
       its left side. Its Metal1 still joins both ends, so the p-well stays
       tied.
     - ``layer Activ with pSD ring in the p-well``
   * - ``fingers_halved``
     - The grid cell ``lvn_w10p00_l0p50_nf10`` is drawn with 5 fingers of 2 um
       instead of 10 of 1 um. The layout keeps W = 10 um and the schematic is
       unchanged, so LVS passes.
     - ``layout has 5 fingers, schematic 10``
   * - ``no_dummy``
     - Every common-centroid pair is drawn without its dummy gates. The
       schematic keeps MD1 and MD2, so LVS fails too, but the fault is judged
       by the dummy check.
     - ``is on GA, not on B``
   * - ``floating_well``
     - The stage pair's nBuLay under the pMOS well starts 1 um inside the
       isolation ring again, so that its corners stick out of the NWell
       beside the ring. Magic extracts them as two floating p-type pockets in
       ``cc_pair`` and in every stage of the paths.
     - ``and tied by nothing else``

In the run of ``signoff run signoff/primitives.toml`` by ``make`` that gave the
balance figures above, signoff passed the first four faults. ``make check`` exited
non-zero on each faulted copy and printed the expected text. Under
``no_guard_ring`` and ``no_guard_ring_pplus`` the guard-ring check failed
``isolated_pwell`` and ``cc_pair``. Under ``fingers_halved`` the finger check
failed the one halved cell, and under ``no_dummy`` the dummy check failed all
five pairs. ``signoff run signoff/primitives.toml --only faults`` passed
``floating_well`` too, after the stage pair's pockets were closed.

Known limits
~~~~~~~~~~~~

The checks do not see these faults, which follow from how they work.

* The isolated p-wells are compared with the schematic by count only. A
  layout that puts the nMOS of two body nets in one well and an nMOS on
  ``GND`` in the other passes the guard-ring check, and only LVS sees the
  merged bodies.
* A ring counts as contacted by one Cont on its diffusion. The check does not
  follow the contact up to the ring's net, and it does not check the ring's
  width.
* The dummy check compares nets by their labels, so two separate pieces both
  labelled S count as one net. It takes a gate as a dummy only when it is on
  B, so an end gate on another net is reported as a wrong end gate and its
  diffusion is not checked. It expects vertical gate fingers in rows along x.
  With fewer than two labelled matched devices no net counts as shared, and
  the dummies' diffusion must then be on B.
* Parallel devices are told apart by diffusion island only. Dummy gates and
  parallel cap_cmim units are counted by key, so a dummy moved from one end
  of a row to the other is seen only by the dummy check, and only in a listed
  pair. Parallel devices inside a subcircuit instance fail as undecided,
  because their inner nets carry no label, and the body net is not read from
  the layout.
* A p-region over nBuLay that lies in no NWell window and holds no diffusion
  except diffusion that touches NWell, such as n+ taps, is taken as bare
  nBuLay and its rings are not checked. Magic reads such a region as a
  floating p-well, and the kit's DRC accepts it. ``cc_pair`` has none,
  because its nBuLay under the pMOS well starts at the bottom of that well.
  ``scirect.layout.inspect.buried_pockets`` finds such regions, the layout
  tests assert that ``cc_pair`` and the paths have none, and the floating
  well part of the check fails on the extracted netlist of a cell that has
  one.
* A floating well node that is also a port of the cell passes, because the
  cell's user ties it. So does a node that a resistor other than ``Rfloat``
  ties, whatever its value.
* The floating well part reads the extracted netlist only. A well that
  carries a device body and that the netlist ends with no ``Rfloat`` line
  passes.
