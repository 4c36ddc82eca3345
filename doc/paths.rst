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
     - RF input, positive side. The rail along the left edge, which is also
       the bottom plate of every A coupling capacitor.
   * - VINN
     - Metal5
     - RF input, negative side. The rail along the right edge, the bottom
       plate of every B coupling capacitor.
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

These are the starting sizes of the architecture. The path study may change
them.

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
     - 0.5 um
     - 500 fF
     - 5 x 600 fF, 10 x 500 fF
   * - ``path_hp``
     - 20 um, 20
     - 40 um, 40
     - 1.0 um
     - 500 fF
     - 5 x 600 fF, 10 x 500 fF
   * - ``path_ref``
     - 4 um, 4
     - 8 um, 8
     - 1.0 um
     - 500 fF
     - 5 x 600 fF, 10 x 500 fF

Every capacitor is one square ``cap_cmim`` unit, 19.945 um on a side for
600 fF and 18.205 um for 500 fF by the kit's area and edge coefficients. C_S
has its top plate on the stage output. A coupling capacitor has its top
plate on the stage node and its bottom plate on the rail, so that the bottom
plate's parasitic capacitance loads the driven rail and not the node.

A ``Path`` with ``dc_stage1`` puts A1 and B1 straight on the rails and draws
no coupling capacitors for stage 1, which leaves 13 units. The generator
refuses a stage count other than five, a coupling below the smallest
``cap_cmim`` unit of the project (54.96 fF at 6 um) and a kit other than
``ihp-sg13g2``.

Floorplan
---------

Each path is five bands of 23.385 um, stage 1 at the bottom. A band holds
the stage pair along its bottom, the stage capacitor centred over the pair
and the two coupling capacitors to its left (A) and right (B). The
capacitors lie over the devices. The A and B trunks of the pair rise in
Metal3 and turn outwards in Metal4 to the top plates of their coupling
capacitors. Each stage capacitor's top plate reaches through a TopVia1 into
the bottom-plate strip of the next band's stage capacitor, so the stage
capacitors form one chain from GND to the OUT strip. Metal4 via stacks on
the centre line tie the chain to the p-well ring and the NWell ring of each
stage. The substrate rings of neighbouring stages are joined on both sides.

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
refuses a stage pair that would come closer than the rules. A stage pair must also fit under its band's A and B lines, which
limits the finger width to about 6 um.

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

``signoff run signoff/paths.toml`` ends ``SIGNOFF OPEN`` in the run of
``make`` that closed this work. DRC, LVS and extraction pass on all three
paths, the area goals pass, and both faults are caught. The five rows of
the path specification stay open in ``signoff/pending`` until the path
benches at 900 MHz exist.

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
     - 65.16 x 118.565 um
     - 7725.7 um2
     - 11000 + 10 x 321 = 14214 um2
     - 421.7 fF
   * - ``path_hp``
     - 114.72 x 118.565 um
     - 13601.8 um2
     - 14000 + 10 x 321 = 17214 um2
     - 863.4 fF
   * - ``path_ref``
     - 65.16 x 118.565 um
     - 7725.7 um2
     - 6000 + 10 x 321 = 9214 um2
     - 329.2 fF

The area and wiring capacitance are signoff's figures ``CELL.area_um2`` and
``CELL.wiring_fF`` from ``signoff run signoff/paths.toml``. The capacitors
set the height and the reference path's width, so ``path_ref`` is as large
as ``path_lp``.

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
The finger check flattens the hierarchical schematic and counts 315, 615
and 135 fingers in ``path_lp``, ``path_hp`` and ``path_ref``, as the
extracted netlists have them.

Simulation
----------

The transient benches simulate a path's extracted netlist after
``scirect.reduce`` has merged the fingers of each device into one instance.
A path then has 20 MOS instances instead of 300 (LP), 600 (HP) or 120
(REF). On one 1 us run at tt and 0.4 V per side the merged and the full
netlist gave the same mean VOUT to 0.01 mV, and the merged one ran in 10 to
10.5 s per simulated microsecond against 57 to 295 s for the full one.
*Simulation budget* gives the table, the command and what the figures mean
for the block.

Known limits
------------

* The schematic netlists write each device with ``ng``, and the kit's model
  cards divide the gate fringe capacitance by ``ng``. By the cards'
  figures a schematic path therefore has about 11 fF (LP) or 22 fF (HP)
  less on each A and B node than its extracted netlist. Compare schematic
  and extracted results with this in mind.
