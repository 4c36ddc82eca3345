Path study
==========

The path study fixes the sizes of the LP and HP paths that the dual-path
block rests on. It measures each five-stage path alone and both paths in
parallel at 900 MHz, chooses the sizes, and hands the comparator its targets:
the switch point, the VOUT drop there and the REF path's output
characteristic. The LP and HP paths are now both nMOS 10 um / 0.35 um in
10 fingers, pMOS 20 um / 0.35 um in 20 fingers, with 1200 fF of coupling
per RF node. The REF path has lv devices at the same length and its
starting widths, nMOS 4 um / 0.35 um in 4 fingers and pMOS 8 um / 0.35 um in
8 fingers, with 250 fF of coupling per RF node. That coupling puts its
open-circuit VREF on VOUT of both paths at the switch point below
(``benches/path_study.py refsize`` on the extracted path, tables by
``benches/path_study_report.py refsize``).

Bench
-----

Every figure comes from the path bench, ``scirect/pathbench.py``. Sign-off
runs it through ``benches/path.py`` as the ``lp`` and ``hp`` benches of
``signoff/paths.toml``, and the study through ``benches/path_study.py``.

.. list-table:: Path bench
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Setting
   * - Drive
     - One floating sine of amplitude 2A between VINP and VINN at 900 MHz,
       1 GOhm from VINN to GND. A is the corner's ``vdd`` under sign-off.
   * - Load
     - 147 kOhm with 2 pF behind a 0 V source that senses the output current
   * - Netlist
     - The extracted netlist with the fingers of each device merged
       (``scirect.reduce``). On the chosen paths the merged and the full
       netlists gave the same mean VOUT, 2851.17 mV at tt and 0.4 V per side
       (*Simulation budget*). A schematic netlist, whose devices carry
       ``ng``, is simulated as it is.
   * - Start
     - ``.ic`` on VINP, VINN, OUT and every inner net of the path (every stage
       output and A/B node). Sign-off starts from all-zero, the study from the
       final state of the previous point of a continuation. No estimate seeds
       a run.
   * - Step
     - 27.78 ps, 1/40 of the RF period, as the maximum step
   * - Segments
     - 450 RF periods each. The next segment starts from the last one's final
       node voltages at a whole period, so the sine continues in phase.
   * - Settled
     - The settle test of *Bench measurements* on VOUT, windows of 100 RF
       periods, residual at most 0.2 % of VOUT or 10 uV, whichever is larger
   * - Limit
     - 400,000 accepted time points under sign-off (about 11 us), 1,500,000 in
       the study. A point that has not settled within it fails.
   * - PCE
     - The deck's ``meas`` lines average v x i at the source and at the load
       over the last window, with breakpoints on its edges. numpy computes it
       again from the raw file, and ``pce_check_pp`` is the difference.
   * - Stress
     - ``lv_stress_v``, the largest voltage between two terminals of any lv
       device over the last three windows

A run prints its progress per segment and ends with ``vout_v``,
``pce_pct``, ``pce_check_pp`` and ``lv_stress_v``. The pins' common mode is
printed too. Only 1 GOhm ties it, so the coupling capacitors set it by
charge, and it settles near half of VOUT: 1.18 V at 0.337 V per side with
VOUT at 2.38 V (LP path, tt), 1.48 V under sign-off at ss and 0.4 V per
side. No path has a DC-coupled stage now, so the path figures do not depend
on it, but a series switch on the pins does (see `Known limits`_).

The floor of 10 uV was measured on settled points restarted from their own
final state (``build/venv/bin/python benches/path_study.py floor``, LP path at
the old size, schematic). At tt and 0.4 V per side each restart moved the
first window mean by 7.5 uV and the next by 0.57 uV, the same on every
restart. At ss and 0.25 V per side the changes fell from 20 uV to 0.06 uV over
six restarts. The floor therefore counts only under 5 mV of VOUT. Note that
it admits a slow drift there: at ss and 0.12 V per side VOUT was 0.18 mV and
passed with changes of 2 uV per window, then fell to 0.08 mV over the next
5 us. Such points give a PCE below 0.1 %.

Hand checks
-----------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Check
   * - Mean v x i
     - A 0.5 V sine into 1 kOhm gives 124.98 uW against V\ :sup:`2` / 2R =
       125 uW (``test_resistor_power_matches_hand_value``, *Bench
       measurements*). The bench's meas lines and numpy agree within 0.007 pp on
       every point of the extracted sweeps below, and within 0.005 pp under
       sign-off.
   * - VOUT
     - The table below, against 2N(A - dV) of the image-sensor harvester
       paper (Zhang et al., "On-Chip RF Energy Harvesting Circuit for Image
       Sensor", Section III)
   * - Stress
     - ``build/venv/bin/python benches/path_study.py stress`` ran the chosen
       path at tt and 0.6 V per side. It reported 1.0489 V on the pMOS of
       stage 3 between drain (A3) and gate (B3) at 167.4861 ns. The raw file
       gives v(A3) = 1.614609 V and v(B3) = 2.663509 V at that instant, a
       difference of 1.048899 V.

.. include:: path_study_handcheck.rst

Choosing the sizes
------------------

Twelve sizings were pruned at schematic level, each alone from all-zero at
0.19 V per side and then up to 0.6 V per side in 1 dB steps, at tt and ss
(``benches/path_study.py prune``). The points below 0.19 V were left out,
because there each point takes up to 10 us to settle, and at 0.19 V per side
no sizing reached 2.2 % at ss. Twenty-three single points at 0.25 V per side explored the
coupling (``benches/path_study.py explore``).

.. include:: path_study_prune.rst

.. include:: path_study_explore.rst

The LP path is limited by the slow corner. At ss and -40 C the starting LP
path (10 um / 0.5 um, 500 fF) reached only 14.0 % at 0.25 V per side as a
schematic and 7.6 % when extracted (``benches/path.py`` on its merged
extracted netlist with the ss header of signoff). Removing the extracted
wiring capacitors (the ``Cw`` lines) from that netlist brought it back to
14.4 %, so the loss is the wiring
capacitance on the A and B nodes, which divides the RF amplitude with the
coupling capacitor. The stage pair's own A-to-B capacitance is 12.2 fF of
the 32 fF on each node (see *Rectifier paths*). Two things raise the
amplitude at the gates: a larger coupling capacitor and a shorter channel,
whose gate capacitance is smaller. Longer channels, which have the lower
threshold, lost in every run, because their gate capacitance loads the
coupled nodes. A coupling of 1200 fF, drawn as two units of 600 fF per node,
keeps the LP path inside its area goal (13399 um2 against 14214 um2), and
0.35 um gave 29.8 % against 27.3 % at 0.5 um at ss in the single points.

The HP path was then chosen beside this LP path. Six HP candidates ran with
the LP path on one output, rising from all-zero at 0.19 V per side to 0.6 V
per side and falling back, and alone (``benches/path_study.py pairs``). The
crossover is the amplitude above which HP alone gives more PCE than both
together, interpolated in dB. The drop is VOUT of both minus VOUT of HP
alone there, and sets the hysteresis the comparator needs.

.. include:: path_study_pairs.rst

The drop falls as the HP path approaches the LP path, and the PCE of HP alone
at the top of the range falls with it. The starting HP path (20 um / 1.0 um,
500 fF) gives 68.5 % at 0.6 V per side but a drop of 1.58 V, and both paths
together show two steady states there. The HP path is therefore the LP path
again, with a drop of about 0.2 V at every corner that was run. It still
gives 31 % at 0.6 V per side (tt), so the two path rows and the block's
range rows are met with room, and its stress at 0.6 V per side is 1.05 V. Its
VOUT at 0.4 V per side is 2.9 V (tt) and 3.1 V (ss), far above the 1.0 V that
``vout_0v4`` needs in HP mode.

Note what this costs. With two equal paths the HP path is no better at the
top of the range than the LP path would be alone. What the selection still
does is to remove the second path's losses above the switch point, where
both together fall to 19.8 % at 0.6 V per side against 32.7 % for one path
alone (tt, extracted). The comparator's built-in offset, the
threshold difference of one lv device at each path's length, is zero with
equal lengths. The switch level is set by the REF path's open-circuit
voltage instead (design review, finding 27).

The chosen paths
----------------

Both paths were laid out at the chosen size, extracted, merged and swept
from all-zero at 0.12 V per side up to 0.6 V per side at tt, ss and ff
(``benches/path_study.py confirm``). The LP and HP paths are the same
circuit, and their extracted netlists gave the same figures to the last
digit, so one table stands for both.

.. include:: path_study_sweeps.rst

The locked rows ``lp_pce_low`` (LP at 0.25 V per side) and ``hp_pce_high``
(HP at 0.5 V per side) span 6 dB of amplitude between them. Under sign-off
(``signoff run signoff/paths.toml``) the LP path gave 24.7 % at 0.25 V per
side at ss, its worst corner, and 58.3 % (tt) and 66.4 % (ff). The HP path
gave 34.5 % at 0.5 V per side at ff, its worst corner, and its largest
terminal voltage at 0.6 V per side was 1.047 V (ss), against 1.32 V. The
last table gives the span in input power with PCE at or above 20 %. Either
path alone keeps 20 % over 17.4 dB at ss, 19.7 dB at tt and 23.1 dB at ff,
from its lower crossing up to the top of the sweep, so the pair reaches 11
to 17 dB beyond the 6 dB of the two rows. The slow corner sets the low end
(20 % at about 0.243 V per side) with little margin.

LP and HP together
------------------

Both extracted paths ran on one output without switches, rising from
all-zero at 0.12 V per side to 0.6 V per side and falling back to 0.12 V per
side, each point from the state the one before left (``benches/path_study.py
together``).

.. include:: path_study_together.rst

At ss the falling branch stopped at 0.1507 V per side, where VOUT (2.1 mV)
still moved by 23 uV of residual after 1,500,000 time points, so the two
points below it were not run. The two branches agree within 4.7 mV at every
amplitude and corner, so with equal paths there is one steady state, unlike the starting
pair, whose branches parted by up to 0.16 V (HP candidates table). Both
paths together give the better PCE below the crossover and HP alone above
it. At the top of the range both together fall to 19.8 % (tt) and 15.2 %
(ff), below the 20 % of the range rows, so the block must switch to HP
there.

For the comparator issue the study fixes these targets:

* The switch point is the rising crossover of the table above, at every
  corner. Across it the PCE of both together and of HP alone differ by a
  few percentage points only, so a trip that misses it by 0.5 dB costs
  little PCE, but it costs hysteresis (next item).
* The REF path must give an unloaded VREF equal to VOUT of both paths at
  that crossover: 2.128 V (tt), 2.655 V (ss) and 1.473 V (ff), at
  0.2919 V, 0.3453 V and 0.2198 V per side.
* The hysteresis must exceed the drop at the trip by 25 mV. At the
  crossover that is 0.230 V (tt), 0.227 V (ss) and 0.211 V (ff). The drop
  rises steeply below the crossover, so a trip 0.5 dB low needs 0.284 V,
  0.319 V and 0.236 V. Size the hysteresis for the lower edge of the trip
  window that REF sizing, stack loading and mismatch leave.

A hysteresis of that size is about 8 to 9 times n x UT, with n x UT about
26 mV at -40 C and 34 mV at 27 C for a slope factor of 1.3. This is a hand
estimate, not a run. A common-gate comparator in weak inversion moves its
trip by n x UT x ln K per stacked device whose current density the
hysteresis devices change by K, so spreading it over the four devices of a
stack needs K of about 5 to 9 each. That can be drawn at 10 nA, because
the ratio only sets device widths. The comparator issue must show it at
every corner and over the 30 samples.

LP-nMOS-tenth table
-------------------

The fault ``lp_nmos_tenth`` cuts the LP path's nMOS to a tenth of its width.
The table runs it at schematic level at tt with the chosen sizes, the tenth
drawn as one finger of 1 um (``benches/path_study.py tenth``).

.. include:: path_study_tenth.rst

At 0.4 V per side the HP path alone gives 2.92 V, so the fault cannot fail
``vout_0v4`` (at least 1.0 V). The LP path at a tenth still gives 35.8 %
at 0.2 V per side, against 43.8 % with the full LP path and 28.4 % with HP
alone, so it moves the low end of the range by a fraction of a dB and is
unlikely to fail ``pce_range`` either. Both fault entries are expected to
survive and stay listed misses with these figures, as the architecture
foresees. The HP path is not weakened to expose them.

REF path output characteristic
------------------------------

The REF path at its starting size (4 um / 1.0 um, 8 um / 1.0 um, 500 fF)
ran alone into a DC sink and 0.2 pF, from all-zero, at the amplitude where
both paths together give 1.0 V at each corner (``benches/path_study.py
ref``).

.. include:: path_study_ref.rst

The amplitudes were 0.2153 V (tt), 0.2544 V (ss) and 0.1766 V (ff) per side,
interpolated in dB on the rising branch of the LP-and-HP runs below. The REF
path is stiff at these inputs. Its output falls by 24 to 48 mV from open
circuit to 50 nA, an output resistance of 0.5 to 1 MOhm, and its open-circuit
VREF lies 0.21 V (ff) to 1.05 V (ss) above the 1.0 V that both paths give
there. With the REF path at its starting size the comparator would
therefore never see VOUT above VREF near 1 V, so the REF path was resized
to 250 fF at 0.35 um for the switch point below, as the architecture plans
(design review, finding 27). These tables have not been run again at the
new size.

VREF is slow at the bottom of the range. With 10 nA at ss and 0.2 V per
side it reached 1.188 V after 83.5 us and had not settled, with a time
constant of 44 us in its last windows. At 0.4 V per side it settled within
1 us. A start-up scheme that waits for VREF at 0.2 V per side and ss cannot
act within the 4 us window of ``startup_vout``.

Switch check
------------

.. include:: path_study_switch.rst

The comparator issue can use a low-side ``sg13_hv_nmos`` for S3, as the
architecture now plans, but not an ``sg13_hv_pmos`` with its gate at 0 V.
With its source at the 0.36 to 0.48 V of the LP output at 0.2 V per side,
the pMOS passes at most 10.3 nA at ss and -40 C (200 um) against the 2.45
to 3.27 uA that the load draws. The low-side nMOS drops at most 12.1 mV,
1.2 % of VOUT, with 10 um and its gate at the unsettled ss VREF of 0.889 V,
and under 0.3 % with 40 um, inside the 5 % that ``lp_connected`` allows.

No series ``sg13_hv_nmos`` in these runs passed the 90 % of the pin
amplitude that ``lp_connected`` needs on each LP rail. The best was 81.8 %
(100 um, ss, 0.2 V per side, 1.6 V on the gate). At the ss VREF a 100 um
switch passed 13 to 36 %. The rail load here is five 1 pF capacitors to
GND, about 35 Ohm at 900 MHz, so 90 % needs an on-resistance below about
17 Ohm. That load overstates the real one, because the coupled stage nodes
are not grounded, so these shares are a lower bound. A series switch in the
RF path would still need a far wider device and a gate drive well above
what the REF path gives at ss. This favours the architecture's second
start-up direction, a topology that leaves the LP path connected when
unpowered and needs its switches only at high input.

Known limits
------------

A review of this study (*Design review*, findings 32 to 37) found these
limits. Each is left to the issue that owns the part.

* Every figure here connects the LP path ideally. A series switch in each
  LP rail costs about 1.2 to 1.4 uW per ohm at the switch point, because the
  LP path's input is a high-Q capacitance carrying about 1.2 mA. With 25 Ohm
  per rail, both paths together fell to 41.0 % at the tt crossover, below
  HP alone. The crossover, the drop and the REF targets must be measured
  again with the chosen disconnection topology in the netlist.
* In HP mode VOUT reaches 4.12 V (tt), 4.33 V (ss) and 3.90 V (ff) at
  0.6 V per side, above the 3.63 V of the hv stress row, while the starting
  HP path gave 2.27 V. Every hv device that sees VOUT must be stacked for
  about 4.4 V. A shunt clamp at 3.5 V cut PCE at 0.6 V per side to 8.7 %
  (tt) in the review's run.
* The pins' common mode follows VOUT (see `Bench`_), so a series switch on
  the pins sees a source voltage set by the run's history.
* ``path_lp`` has no port for its stage 1 input yet, which the low-side S3
  needs.
* The continuations of both paths together took 48 us (tt), 47.5 us (ss)
  and 17 us (ff) of simulated time on the rising branch, and their first
  points up to 595,000 time points, above the sign-off limit of 400,000.
  The block's sweep budget must be set from these costs.
* The prune, the HP candidates and the LP-nMOS-tenth table are schematic
  runs. Only the chosen paths were run extracted.

Running the study
-----------------

The study runs outside CI. Build and extract the paths first (``make gds
netlists`` and ``signoff extract signoff/paths.toml path_lp``, and likewise
for ``path_hp`` and ``path_ref``), then run the parts::

    build/venv/bin/python benches/path_study.py prune --jobs 6
    build/venv/bin/python benches/path_study.py confirm --jobs 6
    build/venv/bin/python benches/path_study.py together --jobs 3
    build/venv/bin/python benches/path_study_report.py

Each point writes its segments under ``build/runs/path_study/jobs`` and each
job its rows to ``build/runs/path_study/results``. ``path_study_report.py``
rewrites the ``doc/path_study_*.rst`` tables from those rows.
