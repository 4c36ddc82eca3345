Comparison with the kit's PCells
================================

Every device of the MOS parameter grid is compared with the SG13_dev PCell of
the same device and size, which the kit draws in KLayout. The PCell is drawn
only for this comparison, and none of its geometry enters a project layout.

Running it
----------

Draw the project's layouts and the PCells, then compare them:

.. code-block:: sh

   make gds pcell
   build/venv/bin/python -m scirect.pcell

``make pcell`` runs ``scripts/pcell_draw.py`` in batch KLayout with the kit's
KLayout folder on ``KLAYOUT_PATH`` and writes ``build/pcell/NAME.gds`` for each
grid entry. The command exits with 1 when a quantity differs beyond its
tolerance and with 2 when a layout, a layer or a grid file is missing or
unreadable. ``tests/test_pcell.py`` runs the same comparison on every grid
entry.

The MOS PCells take ``w`` as the total width and divide it by ``ng``, so the
grid's total width is passed unchanged. The 40-finger pMOS is drawn with
``w='40u'``, ``l='1u'`` and ``ng='40'``.

What is compared
----------------

The comparison measures the transistor only. The device's diffusion is every
Activ polygon that a GatPoly shape crosses, so the body ring, which no gate
crosses, drops out. The gates are GatPoly over that diffusion. A contact counts
when it lies inside the diffusion, which leaves out the contacts on the gate
bar and on the ring. The contacts are grouped into columns by their centre.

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

The cap_cmim entries of ``tests/cases/cmim_grid.csv`` are compared by their
MIM area per unit, with the unit side from the array generator. Until that
grid exists, its case in ``tests/test_pcell.py`` is an expected failure.

Narrow fingers
--------------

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
------

Every MOS entry agrees with its PCell in every quantity, the active area
included, with no difference at all. The table below is made by
``build/venv/bin/python -m scirect.pcell --table > doc/pcell_table.rst``
after ``make gds pcell``.

.. include:: pcell_table.rst
