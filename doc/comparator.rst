Comparator and switch driver
============================

The comparator decides which path feeds the load. It compares VOUT with
VREF, the output of the small REF path, and draws its current from those
two nodes only, with no bias. While VOUT is below VREF its output V_O is
low and the driver output DRV is high, so the switches keep the LP path
connected. Once VOUT passes VREF, V_O rises, DRV falls and the LP path is
disconnected. Hysteresis holds the HP mode until VOUT has fallen well below
VREF, so that the drop in VOUT when the LP path leaves does not bring it
back.

The comparator and its driver form the cell ``comparator``. The cell
``selector`` places the REF path ``path_ref`` beside it with the REF
output on VREF, and the comparator bench measures both together.
``xschem/comparator.sch`` and ``xschem/selector.sch`` are drawn by hand,
``scirect/layout/comparator.py`` draws both layouts from the project's
primitives, and ``signoff/dualpath.toml`` signs them off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - VOUT
     - Rectifier output, one input of the comparison and the supply of the
       VOUT stack and the pull-up
   * - VREF
     - REF path output, the other input and the supply of the VREF stack
   * - VDRV
     - Supply of the driver. The bench ties it to VREF. Its clamp below
       3.63 V belongs to the start-up supply of the switches.
   * - VO
     - Comparator output, high in HP mode. FORCE_LP will pull it down.
   * - DRV
     - Driver output to the gates of S1, S2 and S3, high while the LP path
       is connected. FORCE_HP will pull it down.
   * - GND
     - Ground and substrate

``selector`` has the ports VINP, VINN, VOUT, VREF, VO, DRV, VDRV and GND.

Circuit
-------

Each input feeds a stack of four diode-connected devices to GND: an hv
pMOS (MP1 on VREF, MP2 on VOUT), an lv nMOS of the LP path's length (MN1,
MN2), an lv nMOS of the HP path's length (MN3, MN4) and an hv nMOS (MN5,
MN8). The two stacks are equal, so each carries the same current when VOUT
equals VREF. MP4 mirrors the VOUT stack's current from MP2 onto VO with
four fingers, and MN9 mirrors the VREF stack's current from MN5 with one.
While V_O is low, DRV is high and MN6 switches on MN7, which adds three
more fingers of MN5's current to the pull-down.

In weak inversion a stack of four devices carries a current that grows by a
factor K when its voltage rises by about four times n x UT x ln K. With V_O
low, V_O rises when four times the VOUT stack's current exceeds four times
the VREF stack's current, that is when VOUT passes VREF. With V_O high the
pull-down is one finger, so V_O falls only when the VOUT stack's current
drops to a quarter of the VREF stack's, at VOUT = VREF - 4 n UT ln 4. The
rising trip therefore sits on VREF at every corner whatever the slope
factor, and the hysteresis is set by the finger ratio. The threshold
difference of the two lv lengths would add an offset, but the LP and HP
paths now have the same length, so it is zero by design.

The architecture names two hv nMOS in the VREF stack. The top device of
each stack is an hv pMOS instead, because the pull-up onto VO must mirror
the VOUT stack's own current, and that needs a diode-connected pMOS at the
top of each stack. The two stacks stay equal, so the offset is not changed
by it.

MN7 sits above MN6, so DRV's swing couples through MN6's gate-drain
capacitance into the node between them and not into VO. At schematic level
the order made no difference to the trips (the two k2_l40 rows of the
attempts table).

Three hv nMOS diodes (MC1 to MC3) clamp VO at about 3 V, so that the
pull-down, MN6, MN7 and the driver's gate stay below 3.63 V when VOUT
reaches 4.4 V in HP mode. The driver is an inverter of a weak long hv pMOS
(MPD, 0.3/3 um) and an hv nMOS (MND, 3/0.45 um), so its switching level is
set by the nMOS threshold and stays below the lowest HP-mode VOUT at every
supply (design review, finding 30).

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - W / L um, fingers
     - Reason
   * - MP1, MP2
     - 0.3 / 80, 1
     - Long and narrow, so the stacks draw about 1 nA at the VOUT = 1.0 V
       input at tt
   * - MN1 to MN4
     - 1 / 0.35, 1
     - lv at the paths' length, for the offset that tracks the paths. Each
       pair sits in its own isolated p-well with its body on the pair's
       source (a3, b3), so no lv terminal sees more than the pair's two
       gate-source voltages.
   * - MN5, MN8, MN9
     - 0.3 / 80, 1
     - Matched to the stacks' hv nMOS
   * - MP4
     - 1.2 / 80, 4
     - Four fingers of MP2, so the rising trip is at VREF
   * - MN7
     - 0.9 / 80, 3
     - Three fingers of MN5, which set the hysteresis
   * - MN6
     - 1 / 0.45, 1
     - Switch, gate on DRV
   * - MC1 to MC3
     - 0.3 / 1, 1
     - VO clamp
   * - MPD, MND
     - 0.3 / 3, 1 and 3 / 0.45, 1
     - Driver with a switching level of 0.39 to 0.78 V

The switch level
----------------

The switch level comes from the REF path's open-circuit voltage, not from
the stack, because the REF path is stiff near open circuit and a stack that
draws a few nanoamps cannot pull VREF down (design review, finding 27).
``path_ref`` was therefore resized so that its unloaded VREF crosses VOUT
of both paths at the path study's switch point at every corner. It now has
lv devices of the HP path's length (nMOS 4 um / 0.35 um in 4 fingers, pMOS
8 um / 0.35 um in 8 fingers) and 250 fF of coupling per node, where it had
1.0 um devices and 500 fF. Extraction lowers VREF by about 4 %, so the
candidates were drawn and extracted one by one, and the extracted ones
decided.

The tables below come from ``build/venv/bin/python benches/path_study.py
refsize`` on the merged extracted REF path with 0.2 pF on VREF, rising
from 0.2129 V per side (0.1691 V at ff) to 0.6 V per side. VOUT of both
paths and of HP alone is the path study's (``together`` and ``confirm``).

.. include:: comparator_ref.rst

The crossing lies 0.06 dB (tt) and 0.23 dB (ss) below and 0.36 dB (ff)
above the switch point. VREF rises at 0.51 to 0.69 times the slope of VOUT
of both paths there, so an error in VREF or an offset of the comparator
moves the crossing by 0.16 (ss) to 0.36 mV (ff) of amplitude per
millivolt. From 0.4 V
per side up VREF stays below VOUT of HP alone at every corner, by 0.30 to
0.39 V at 0.6 V per side, so the LP path is not reconnected at the top
input. Just above the switch point VREF lies above VOUT of HP alone by at
most the drop, which the hysteresis covers. A DC sink of 50 nA, ten times
the comparator's current, lowers VREF by 4 to 6 mV there.

Trip window
-----------

The path study sets how exactly the rising trip must sit on the switch
point. Across the crossover the PCE of both paths and of HP alone differs
by a few percentage points only, so the PCE asks for little. The hysteresis
asks for more, because the VOUT drop rises steeply below the crossover: it
must exceed the drop at the trip by 25 mV, and the drop 0.5 dB below the
crossover is 0.259 V (tt), 0.294 V (ss) and 0.211 V (ff). The comparator is
therefore sized for a trip window of 0.5 dB below the crossover, with
hysteresis of at least 0.284, 0.319 and 0.236 V at the switch point's VREF,
and the rising trip must stay inside that window at every corner and over
the samples.

Bench
-----

The ``comparator`` bench of ``signoff/dualpath.toml`` runs
``benches/comparator.py`` on the extracted ``selector`` at each corner
and in each of the 30 mismatch samples at tt. Its logic is in
``scirect/compbench.py``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What it does
   * - Split
     - The flat netlist is split by connectivity into the REF part (reached
       from VINP and VINN) and the comparator part (reached from VOUT, VO,
       DRV and VDRV), never through VREF or GND. A device that touches only
       VREF and GND goes with the comparator. Wiring capacitance between the
       parts is dropped, and the split fails above 1 fF (0.094 fF in the
       drawn cell).
   * - REF open
     - The REF part, with its fingers merged (``scirect.reduce``), settles
       from all-zero into 0.2 pF at the amplitude where both paths give
       VOUT = 1.0 V at that corner (0.2153, 0.2544 and 0.1766 V per side).
       The comparator is never merged.
   * - Crossing
     - Short transients hold VREF with a DC source below the open-circuit
       voltage, each started from the open run's state, for the REF part's
       output current. Operating points of the comparator with VOUT at
       1.0 V and VDRV on VREF give its current. The crossing of the two is
       VREF_op (``vref_op_v``), and ``i_na`` is the current drawn from VREF
       and VOUT together there. V_O must be low, unless the low and the high
       nodeset reach one operating point.
   * - Trips
     - At VREF_op, with VDRV on VREF, a 20 ms ramp of VOUT up and back finds
       both trips where DRV passes half of VDRV. Slow ramps at 3 uV/us then
       refine each, starting at rest in the state of the side they come
       from. The bench prints ``trip_mv``, ``fall_mv``, ``hysteresis_mv``,
       ``offset_mv`` and ``margin_mv`` (hysteresis minus the path study's
       drop at the switch point).
   * - Switch trips
     - The same at the switch point's VREF (2.128, 2.655 and 1.473 V), where
       the selection actually happens: ``switch_hysteresis_mv``,
       ``switch_offset_mv`` and ``switch_margin_mv``.

Every run uses one ngspice thread, limits its runs by accepted time points
and takes its seed from signoff's header. A run took 72 s (ff) to 152 s
(ss) of one core in ``signoff run signoff/dualpath.toml``.

Results
-------

These figures come from ``signoff run signoff/dualpath.toml`` on the
extracted cells, nominal devices at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - VREF open, V
     - 1.6227
     - 2.0296
     - 1.2193
   * - VREF_op, V
     - 1.6220
     - 2.0289
     - 1.2188
   * - ``i_na``, nA (limit 10)
     - 1.34
     - 0.63
     - 2.95
   * - Rising trip at VREF_op, mV
     - 1625.5
     - 2034.6
     - 1221.2
   * - ``hysteresis_mv`` at VREF_op (limit 50)
     - 278.9
     - 217.0
     - 224.2
   * - ``margin_mv`` against the drop
     - 73.9
     - 15.0
     - 38.2
   * - ``switch_hysteresis_mv``
     - 425.2
     - 395.2
     - 321.4
   * - ``switch_offset_mv``
     - +0.6
     - +0.7
     - +1.0
   * - ``switch_margin_mv`` against the drop
     - 220.2
     - 193.2
     - 135.4

Over the 30 samples at tt the figures spread as follows (same run).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - ``i_na``, nA
     - 1.345
     - 0.048
     - 1.259
     - 1.425
   * - ``hysteresis_mv``
     - 279.2
     - 4.1
     - 271.7
     - 285.8
   * - ``offset_mv``
     - +5.8
     - 12.2
     - -14.5
     - +32.2
   * - ``switch_hysteresis_mv``
     - 425.6
     - 5.0
     - 413.6
     - 433.8
   * - ``switch_offset_mv``
     - +3.0
     - 13.1
     - -18.8
     - +31.3
   * - ``switch_margin_mv``
     - 220.6
     - 5.0
     - 208.6
     - 228.8

The current stays below 3 nA at every corner, a third of the limit or
less. The hysteresis meets the 50 mV rows with more than four times that
at VREF_op in every sample. The hysteresis grows with VREF, because the
stacks carry more current and leave weak inversion, so the hysteresis that
matters for the selection is the one at the switch point. There it exceeds
the drop by 135 to 220 mV, and by 101 mV (ss) at the lower edge of the trip
window, against the 25 mV asked. The ``margin_mv`` figures at VREF_op are
lower, because VREF_op lies below the switch level, and are printed only to
show the trend.

The rising trip sits within 1.0 mV of VREF at the switch point at every
corner. Over the samples its sigma is 13.1 mV, which the slopes of VREF and
VOUT of both paths turn into 3.9 mV of amplitude, 0.12 dB at tt. Three
sigma, the mean offset of +3.0 mV and the REF path's own offset of
-0.06 dB keep the trip between -0.38 and +0.31 dB of the switch point,
inside the window. Mismatch is
sampled at tt only. At ss and ff the REF path's offsets of -0.23 and
+0.36 dB dominate.

Second simulations
------------------

The crossing method was compared with one full transient of the merged REF
part driving the comparator part at tt, with VOUT held at 1.0 V, until
VREF settled (``build/venv/bin/python benches/comparator.py --full`` on
the selector netlist and tt header of the sign-off run). The full
transient gave 1.62200 V and 1.354 nA, the crossing 1.62195 V and
1.344 nA, 0.05 mV and 0.8 % apart.

An RF transient cannot follow the comparator's millisecond response near
its trips, so the trips were compared with a second trip search instead:
one slow ramp up and one down of 400 ms each on the extracted comparator
part alone (``build/venv/bin/python benches/comparator_study.py
crosscheck --part PARTS/selector_comparator.spice --vref 1.62195 --ramp-ms
400``). It gave 1625.46 mV rising and 1346.43 mV falling against the
bench's 1625.49 and 1346.54 mV. The same search with 10 ms ramps lagged by
28 mV rising and 63 mV falling, which is why the bench refines on slow
ramps that start at rest.

One sampled point (seed 1, tt) ran with the REF part merged and unmerged
before merging was kept for the sampled runs (design review, finding 26).
``i_na`` was 1.42454 and 1.42490 nA, ``hysteresis_mv`` 278.04 and
278.08, and ``switch_hysteresis_mv`` 427.06 in both. The unmerged run took
337 s against 116 s. The comparator itself is never merged, and the
comparator's decks place the grounded REF part ahead of it, so its
mismatch draws are the same in both.

Stress
------

At schematic level (``build/venv/bin/python benches/comparator_study.py
stress``) every device was checked at VOUT of 3.4 and 4.4 V and VREF of
3.0, 3.6 and 4.4 V, with VDRV at 3.63 V. The largest lv terminal voltage
is 0.758 V (MN1 drain to body, ss), against 1.32 V, because each lv pair
sits in its own well between two hv devices. The largest hv terminal
voltage is the driver supply itself, 3.63 V on MPD and on MN6's gate. VO
is clamped at 2.56 to 3.04 V with VOUT at 4.4 V (``comparator_study.py
top``), so the pull-down, the hysteresis devices and the driver's gate stay
below 3.63 V. The driver's supply must be held at or below 3.63 V by the
diode-connected hv shunt of the switches' start-up supply. That clamp is
not built yet, and above 3.63 V the driver's pMOS would be overstressed. At
the top input the comparator draws 0.65 to 0.88 uA from VOUT, 2 to 3 % of
the 147 kOhm load current.

Schematic study
---------------

``benches/comparator_study.py`` runs the schematic netlist
``build/netlist/comparator.spice`` at tt, ss and ff outside CI. Its stages
``trips``, ``current``, ``stress``, ``top``, ``driver``, ``variants`` and
``samples`` write their rows to ``build/runs/comparator_study/results``,
and ``report`` rewrites the tables below.

.. include:: comparator_study.rst

Design attempts
---------------

The hysteresis ratio and the length of the long devices were chosen from
the sizings of the attempts table (``comparator_study.py variants``).

1. Sixteen fingers of pull-up and fifteen of hysteresis at L = 20 um gave
   665, 610 and 535 mV of hysteresis and 24 nA at ff with VREF at 1.2 V,
   over the 10 nA row and with far more hysteresis than the selection
   needs, which would hold the HP mode down to low inputs.
2. A ratio of five at L = 20 um cut the hysteresis to 441, 412 and
   371 mV, but ff still drew 11 nA.
3. L = 40 um halved the current (6 nA at ff with a ratio of five, 5.4 nA
   with four). A ratio of three (k2_l40) left 320 mV at ss, too close to
   the 319 mV of the window's lower edge.
4. L = 80 um with a ratio of four (k3_l80) kept 404 mV at ss and cut the
   current at ff to 2.8 nA at 1.2 V. It is the drawn size.

The first layout placed every long device in rows of 80 um dummies at each
end and came to 331.9 by 44.8 um (14866 um2). Short end dummies on their
own diffusion and packed rows brought it to the present 6801 um2.

Layout
------

.. image:: comparator.png
   :width: 100 %

The comparator measures 177.21 by 38.38 um (6801 um2, ``comparator.area_um2``
of the sign-off run), and the selector 250.65 by 122.90 um. The hv nMOS on
the substrate form the bottom tier, with MN8 and MN5 sharing a source, MN9
above MN5 and MN7's fingers around them. The middle tier holds the two lv
pairs in their isolated p-wells, with NWell ring and nBuLay on a1 and b1,
the driver, the clamp and MP1 in its well on VREF. MP2 sits between the
two rows of MP4 in the well on VOUT. Every matched row ends in a dummy gate
of 1 um (0.35 um for the lv pairs) on the body net. Single fingers cannot
be placed in common centroid, so the rows are symmetric about the group's
axis. The picture was drawn with ``scripts/floorplan.py`` (the command is
in ``scirect/layout/comparator.py`` above ``comparator_cell``).

Fault
-----

``tests/faults/no_hysteresis.patch`` removes MN6 and MN7 and their dummies
from ``xschem/comparator.sch`` and ``scirect/layout/comparator.py``, and
``make gds netlists`` rebuilds both. The copy stays clean in DRC and LVS.
Under ``signoff run signoff/dualpath.toml`` its ``hysteresis_mv`` fell to 13.6 mV (tt), 21.5 mV (ss) and 8.2 mV (ff),
so ``switch_hysteresis_corners`` fails as the fault asks.

Known limits
------------

* The own dummy check reads each diffusion island as a row, so it cannot
  accept an end dummy on its own island. Eight matched rows of the
  comparator end on a drain or on MN7's source and carry such dummies; they
  are listed misses of ``test_matched_row_passes_the_dummy_check`` in
  ``tests/test_comparator.py``. ``make check`` runs the dummy check only on
  the pairs of the pair grid, so it prints N/A for the comparator.
* The architecture names two hv nMOS in each stack. The top device of each
  stack is an hv pMOS here, because the pull-up mirrors the VOUT stack's
  current. The offset is unchanged, since both stacks are equal.
* VDRV is tied to VREF in the bench. The switches issue decides the
  driver's supply and clamp, and the stress of the driver depends on it.
* The comparator is slow at the VOUT = 1.0 V input, about 1 nA in each
  stack: a 10 ms ramp lags its trips by tens of millivolts. The block's
  transient benches must give V_O time to settle, which the settle test's
  V_O condition checks.
* The REF targets assume an ideally connected LP path. Switches in the LP
  path move the crossover and the drop (*Path study*, Known limits), so the
  REF coupling may have to be tuned again then.
