Rectifier paths
===============

The block has three five-stage cross-coupled rectifier paths on the same
input pins. The low-power path ``path_lp`` serves small inputs, the
high-power path ``path_hp`` large ones, and the reference path ``path_ref``
drives only the comparator. Each stage is the stage pair ``cc_pair`` of
*Layout primitives* with its own sizes. Its nMOS pair sits in an isolated
p-well tied to the stage input, and its pMOS pair in an NWell tied to the
stage output. A 600 fF ``cap_cmim`` (C_S) runs from each stage output to
its input, and a coupling capacitor runs from VINP to each stage's node A
and from VINN to each node B. Stage 1's input is GND.

``scirect/paths.py`` defines the paths, ``scirect/layout/path.py`` draws
them and ``scirect/schematic.py`` writes their schematics. ``make gds``
writes ``build/gds/path_*.gds`` and ``make netlists`` the netlists
``build/netlist/path_*.spice``. ``signoff/paths.toml`` signs them off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Layer
     - Function
   * - VINP
     - Metal5
     - RF input, positive side. The rail along the left edge, joined to the
       bottom plate of every A coupling capacitor.
   * - VINN
     - Metal5
     - RF input, negative side. The rail along the right edge, joined to the
       bottom plate of every B coupling capacitor.
   * - OUT
     - Metal5
     - Output of stage 5, a strip along the top edge.
   * - GND
     - Metal1
     - Substrate ring of every stage and input of stage 1.

The top cell also labels the inner nets, so that a bench can set ``.ic`` on
them and a layout fault can probe them. S1 to S4 are the outputs of stages
1 to 4, and A1 to A5 and B1 to B5 the RF nodes of each stage, all on
Metal4. Stage 5's output carries a label S5 beside the OUT pin. Magic and
LVS accept it, but the extracted net is named OUT, so a bench uses OUT for
it. The subcells carry no labels, because Magic flattens the layout and
equal labels in the stage cells would name different nets alike.

Sizes
-----

``path_lp`` and ``path_hp`` have the sizes that the path study chose for
them (see *Path study*), which are the same. ``path_ref`` has lv devices of
the HP path's length at the starting widths of the architecture. Its
coupling of 250 fF puts its open-circuit VREF on VOUT of both paths at the
switch point within 0.4 dB at every corner. The extracted path gave this in
``benches/path_study.py refsize``, and ``benches/path_study_report.py
refsize`` writes the tables.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 10 16 20

   * - Cell
     - nMOS W, fingers
     - pMOS W, fingers
     - L
     - Coupling per node
     - Capacitor units
   * - ``path_lp``
     - 10 um, 10
     - 20 um, 20
     - 0.35 um
     - 1200 fF
     - 5 x 600 fF, 10 x 2 x 600 fF
   * - ``path_hp``
     - 10 um, 10
     - 20 um, 20
     - 0.35 um
     - 1200 fF
     - 5 x 600 fF, 10 x 2 x 600 fF
   * - ``path_ref``
     - 4 um, 4
     - 8 um, 8
     - 0.35 um
     - 250 fF
     - 5 x 600 fF, 10 x 250 fF

C_S is one square ``cap_cmim`` unit of 19.945 um, which gives 600 fF by the
kit's area and edge coefficients. A coupling capacitor is a row of equal
square units, as few as fit the band (see `Floorplan`_). One unit of
12.855 um holds the 250 fF of ``path_ref``, and the 1200 fF of ``path_lp``
and ``path_hp`` takes two units of 600 fF. The units of a row share one bottom plate, and TopMetal1 bridges
join their top plates, as in the ``cap_cmim`` arrays of *Layout
primitives*. The schematic draws every unit as its own instance, with no
``m`` above 1, named ``CA2_1``, ``CA2_2`` and so on for node A2. C_S has its
top plate on the stage output. A coupling capacitor has its top plate on the
stage node and its bottom plate on the rail, so that the bottom plate's
parasitic capacitance loads the driven rail and not the node.

``scirect.layout.path.coupling_units`` gives the count and side of the
coupling units of a path, and the layout and the schematic both take them
from it.

A ``Path`` with ``dc_stage1`` puts A1 and B1 straight on the rails and draws
no coupling capacitors for stage 1, which leaves eight. The generator
refuses a stage count other than five, a coupling that is no finite number
or lies below the smallest ``cap_cmim`` unit of the project (54.96 fF at
6 um), a coupling whose units would have to be smaller than 6 um to fit the
band, and a kit other than ``ihp-sg13g2``.

Floorplan
---------

Each path is five bands of 23.385 um, stage 1 at the bottom. A band holds
the stage pair along its bottom, the stage capacitor centred over the pair
and the two coupling rows to its left (A) and right (B). The capacitors lie
over the devices, and the top edges of their plates are level. Each stage
capacitor's top plate reaches through a TopVia1 into the bottom-plate strip
of the next band's stage capacitor, so the stage capacitors form one chain
from GND to the OUT strip. Metal4 via stacks on the centre line tie the
chain to the p-well ring and the NWell ring of each stage. The substrate
rings of neighbouring stages are joined on both sides.

A coupling row is drawn as a column of units and turned by 90 degrees. Its
bottom plate's port strip then lies under the rail on the outer side, and
its top plate's port reaches inwards from the unit next to the stage
capacitor. There a TopVia1 lands the top plate on a Metal5 island between
the row and the stage capacitor, with a Via4 down to Metal4. The A and B
trunks of the pair rise in Metal3 to the island's height and turn outwards
in Metal4 to the island. In ``path_lp`` the trunks rise 1.8 um above their
tops in the pair and the Metal4 lines are 4.0 um long, and the A and B lines
run outwards on opposite sides of the stage capacitor, at least 15.9 um
apart.

Two limits set the count of units. A unit's plate can be no taller than
the stage capacitor's, 21.145 um, and the A and B lines, level with the
middle of the row, must clear the stage pair by half a Metal4 line and the
Metal4 spacing (0.355 um). Over the 11.725 um stage pair of 1 um fingers
that all three paths have, the second limit binds, and a unit holds up to
616 fF (20.21 um). Above that the generator takes the least count of equal
units that meets both limits.

Turning the row keeps its port strip and island out of the band's height.
A row drawn upright would leave room for units of 505 fF only, so
``path_lp`` would need three units of 400 fF per node and would be
128.8 um wide (15271 um2), above its area goal. Two upright rows of smaller
units would be wider still.

The kit's MIM rules (MIM.a to MIM.h and the slit rule) refer to no device,
well or lower metal layer, and DRC passes with the capacitors over the
stage pairs. No Via4 is drawn under a MIM, because the extraction of such a
via was not studied. Every TopMetal1 shape keeps at least 1.2 um from a MIM
that it does not belong to.

Adjacent stage wells are on different nets, so the kit's nBuLay and NWell
spacing rules (NBL.c, 3.2 um, and NW.b1, 1.8 um) hold between them. At the
band pitch the nBuLay of neighbouring stages is 14.1 um apart and their
NWell 12.8 um, as ``test_stage_wells_keep_the_kit_spacing`` in
``tests/test_paths.py`` measures on all three paths, and the generator
refuses a stage pair that would come closer than the rules. A taller stage
pair needs smaller coupling units, because the A and B lines must pass
above it. With 4 um fingers a coupling of 500 fF takes five units, and with
5 um fingers no unit of 6 um fits, so the generator refuses the path.

.. list-table::
   :header-rows: 0
   :widths: 33 33 34

   * - .. image:: path_lp.png
          :width: 100%
     - .. image:: path_hp.png
          :width: 100%
     - .. image:: path_ref.png
          :width: 100%
   * - ``path_lp``
     - ``path_hp``
     - ``path_ref``

KLayout drew the pictures from the built layouts with this command, run
from the repository root after ``make gds``:

.. code-block:: sh

   build/venv/bin/python scripts/floorplan.py --gds build/gds --out doc

Sign-off and area
-----------------

``signoff run signoff/paths.toml --only drc,lvs,pex,goals`` passes DRC,
LVS and extraction on all three paths, and the area goals pass. The
specification rows come from the path benches of *Path study*.

At 0.35 um the stage pair first failed M1.b in six places. The Metal1 rise
of each cross link started 30 nm below its gate strap, and at 0.30 to
0.45 um its corner came 0.150 to 0.157 um from the Metal1 of the first
contact column, against 0.18 um. The rise now starts no lower than the
strap, and ``signoff run signoff/primitives.toml`` passes DRC and LVS on
every primitive with it.

Each path's budget is its line of the architecture's area budget plus its
share of the block's coupling capacitors, 9000 um2 over 28 coupling
capacitors, or 321 um2 each. ``scirect.paths.budget_um2`` computes it and
``signoff/paths.toml`` bounds each path's area by it in a goal.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 24

   * - Cell
     - Width x height
     - Area
     - Budget
     - Wiring capacitance
   * - ``path_lp``
     - 113.01 x 118.565 um
     - 13399.0 um2
     - 11000 + 10 x 321 = 14214 um2
     - 415.2 fF
   * - ``path_hp``
     - 113.01 x 118.565 um
     - 13399.0 um2
     - 14000 + 10 x 321 = 17214 um2
     - 415.2 fF
   * - ``path_ref``
     - 57.74 x 118.565 um
     - 6845.9 um2
     - 6000 + 10 x 321 = 9214 um2
     - 232.9 fF

The area and wiring capacitance are signoff's figures ``CELL.area_um2`` and
``CELL.wiring_fF`` from ``signoff run signoff/paths.toml --only
drc,lvs,pex,goals``. The capacitors set the height and the width of every
path.

Wiring on the RF nodes
----------------------

The extracted wiring capacitance on the A and B nodes costs efficiency at
the slow corner, so the A and B lines are kept short. The table gives the
wiring capacitors on A2 and B2 of ``path_lp``, each the sum of the ``Cw``
lines between the two nets in ``build/extracted/path_lp.spice``, written by
``signoff extract signoff/paths.toml path_lp``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Capacitance to
     - On A2, fF
     - On B2, fF
   * - The other RF node of stage 2 (B2, A2)
     - 12.29
     - 12.29
   * - S2, the stage output
     - 7.36
     - 7.24
   * - S1, the stage input
     - 5.70
     - 5.85
   * - GND
     - 4.12
     - 4.11
   * - Own rail (VINP, VINN)
     - 1.12
     - 1.12
   * - Same node of stages 1 and 3, each
     - 0.66
     - 0.66
   * - Other rail
     - 0.10
     - 0.10
   * - Sum
     - 32.02
     - 32.04

Nearly all of the capacitance between A2 and B2 lies inside the stage pair,
where the cross-coupled gates and drains of A and B run side by side, and
no line of the path runs near both nodes. Most of the capacitance to GND
belongs to the top plates themselves. The array ``cmim_1x1_600f`` of
*Layout primitives* alone has 2.5 fF from its top plate to the substrate in
``signoff extract signoff/primitives.toml cmim_1x1_600f``.

Faults
------

Two faults of ``signoff/paths.toml`` plant a layout bug in every path. Each
is a patch of ``scirect/layout/path.py`` in ``tests/faults/``, rebuilt with
``make gds`` and judged by LVS, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Fault
     - What the patch plants
   * - ``stage_cap_open``
     - The Via4 that ties the bottom plate of stage 1's C_S to the input
       ring is left out, so the plate floats.
   * - ``stage_out_to_well``
     - A Metal4 line on the centre line shorts stage 3's output S3 to its
       p-well ring, which is on the stage input S2.

Own checks
----------

``make check`` runs the project's own checks on the paths too. The
guard-ring check finds the five isolated p-wells of each path with closed
NWell and p+ rings, and no floating well node in the extracted netlists.
The finger check flattens the hierarchical schematic and counts 325, 325
and 135 fingers in ``path_lp``, ``path_hp`` and ``path_ref``, as the
extracted netlists have them. Each capacitor unit counts as one finger.

The finger check also compares the coupling units by count and size.
Signoff's LVS merges parallel units and compares their total area only, so
it passes a schematic with one 1200 fF unit of 28.23 um, or three of
16.275 um, against the two units of 19.945 um that ``path_lp`` draws. The
finger check fails both.

Simulation
----------

The transient benches simulate a path's extracted netlist after
``scirect.reduce`` has merged the fingers of each device into one instance.
A path then has 20 MOS instances instead of 300 (LP), 600 (HP) or 120
(REF). On one 1 us run at tt and 0.4 V per side the merged and the full
netlist gave the same mean VOUT to 0.01 mV, and the merged one ran in 10 to
10.5 s per simulated microsecond against 57 to 295 s for the full one.
These runs were made on the earlier ``path_lp`` (L 0.5 um, 500 fF per
node) and ``path_hp`` (20 um, 1.0 um, 500 fF per node).
*Simulation budget* gives the table, the command and what the figures mean
for the block.

Known limits
------------

* The schematic netlists write each device with ``ng``, and the kit's model
  cards divide the gate fringe capacitance by ``ng``. By the cards'
  figures a schematic path at the starting sizes had about 11 fF (LP) or
  22 fF (HP) less on each A and B node than its extracted netlist. Compare schematic
  and extracted results with this in mind.
