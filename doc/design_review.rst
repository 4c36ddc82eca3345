Design review
=============

The plan of the dual-path rectifier was reviewed before the block was built.
It was read against the statement of work, the locked limits and the sign-off
documentation, for failures in normal operation, at limits and mode changes,
and against the budgets. One schematic run and one trial layout of an
isolated p-well backed two of the findings. Later readings of the plan, the
first measured stage cell and a scratch schematic run of the paths added
findings 12 to 23, the first runs of the extracted and merged paths findings 24 to 26,
and a review of the comparator and switch plan findings 27 to 31.

Every finding is kept here with its fix and the test or run that covers it.
Step numbers refer to the Work order section of *Dual-path rectifier on
SG13G2*. Where the covering test or run does not exist yet, the row says "not
built yet" and names the step that will build it. When you add that test or
run, name it in the row.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two sine sources tied to GND held VINP and VINN at 0 V DC. The
       DC-coupled first stage of the HP path then shorted a pin every half
       period, so PCE would read a few percent because of the bench.
     - serious
     - Drive with one floating source of 2A between VINP and VINN and
       1 GOhm from VINN to GND, as in the paper's floating-ground
       measurement. P_in is the mean of v x i delivered by that source.
     - The path bench (``scirect/pathbench.py``) drives the paths this way
       and prints the pins' common mode of every run. Both paths now have
       coupled first stages, and the common mode settles near half of VOUT
       (finding 35). VOUT of the extracted LP path agrees with 2N(A - dV)
       within 3 % (*Path study*, Hand checks). Not built yet: the auto
       bench's own hand check, step 6.
   * - 2
     - The HP path is never disconnected and its short devices get up to 2A
       of gate drive, so at 0.4 V per side it holds VOUT near 2.9 V alone. A
       schematic run gave 2.91 V with the LP nMOS at a tenth, so
       ``lp_nmos_tenth`` cannot fail ``vout_0v4``.
     - serious
     - The HP path is not weakened to expose the fault. The path study
       measures the same table on the real design. If the fault survives,
       it stays in pending as a listed miss with its measured VOUT, and
       ``lp_nmos_tenth_range`` applies the same patch against
       ``pce_range``.
     - The LP-nMOS-tenth table of *Path study*
       (``benches/path_study.py tenth``). Not built yet: the two fault
       entries, step 6.
   * - 3
     - At 3 minutes per point, auto, sweep, capload and the LP-tenth fault
       alone take 108 core-minutes, which is 54 minutes on 2 cores before
       DRC, LVS, extraction and the other faults. A switch bench by
       transient bisection would add about 540 core-minutes.
     - serious
     - Budget CI as runs times measured minutes, with a total of
       90 core-minutes. Merge identical parallel fingers in the extracted
       netlist, run the sweep as a continuation and take the switch-over
       point from the comparator's DC trip.
     - ``benches/stage_speed.py`` measures the extracted stage pair, and
       ``benches/path_speed.py`` one 1 us point of each path, full and
       merged (see the simulation budget): the merged paths cost 10 to
       10.5 s per simulated microsecond, about 45 s for the block. Not
       built yet: step 6, the dual-path block, for the measured budget
       table and CI's run time.
   * - 4
     - Magic writes about 1,600 PSP instances for the block, one per finger.
       A 20-device schematic path took 28 s for 2 us, which scales to about
       37 minutes for the same run of the block, far beyond 3 minutes.
     - serious
     - Merge identical parallel fingers, which is exact with "c" parasitics,
       set ``.ic`` on every stage output, coupling node and VREF, and measure
       milliseconds per step on the stage cell and the HP path. The auto
       point target is 1.5 minutes on the reduced netlist.
     - ``scirect.reduce`` and its tests in ``tests/test_reduce.py``, and
       ``benches/path_speed.py``. The three extracted paths reduce from 300,
       600 and 120 MOS instances to 20 each, give the same mean VOUT as the
       full netlists to 0.01 mV and cost about 0.5 s per instance per
       simulated microsecond, so the block's 90 merged instances should
       cost about 45 s per microsecond and an auto point that settles
       within 2 us meets the 1.5-minute target (see the simulation budget).
       Not built yet: step 6, the dual-path block, for the measured budget
       table.
   * - 5
     - The settle test watched only VOUT and accepted a 0.2 % step between
       two windows of 111 ns. VREF and the capacitive-load bench settle with
       time constants of several microseconds, so capload could read 0.83 V
       for 1.0 V.
     - serious
     - Extrapolate the residual from three windows with
       tau = W / ln(d1/d2) and require at most 0.2 % on VOUT, VREF and V_O.
       The capload bench's length follows from its time constant. Case 4 of
       the second review tightens this rule.
     - ``tests/test_settle.py``: ``test_exponential_at_the_relative_limit``
       (0.19 % and 0.21 %, rising and falling),
       ``test_tau_of_an_rc_step_matches_rc`` and
       ``test_tau_of_a_simulated_rc_step_matches_rc`` (tau against RC, within
       1 %). The path bench judges VOUT this way on every point of
       *Path study* and under sign-off. Not built yet: the capload bench,
       step 6.
   * - 6
     - From an all-zero start VREF is 0 V, so an inverter supplied from VREF
       holds S1 and S2 open, and FORCE_LP has the same supply. At 0.12 V per
       side at ss the REF path may never lift VREF far enough, and no bench
       starting from ``.ic`` values would see it.
     - serious
     - Supply the switch driver from the larger of VREF and a small start-up
       pump of LP-type devices, or connect the LP path by a scheme that
       needs no bias. A start-up bench runs from all-zero at 0.12 V per side.
     - Not built yet: the start-up bench of the switches issue, step 5.
       The resized REF path took 63 us to settle from all-zero at ss and
       0.2129 V per side into 0.2 pF (``benches/path_study.py refsize``),
       so a driver supplied from VREF alone cannot act within the 4 us
       start-up window.
   * - 7
     - Inside the hysteresis band the block has two steady states, and the
       ``.ic`` values of each sweep point chose the mode. The 2 dB grid could
       then interpolate across a PCE notch below 20 % and report a
       contiguous range.
     - serious
     - Run the sweep as a continuation, rising and then falling, record the
       selected path at each point, add 0.5 dB points where it changes,
       count the worse branch and never interpolate across a change of
       path.
     - ``tests/test_span.py``: ``test_notch_breaks_the_range_and_the_wider_span_wins``,
       ``test_change_of_path_is_not_interpolated``,
       ``test_unequal_spans_in_both_orders`` and the worse-branch tests. Not
       built yet: step 6, the dual-path block, for the falling branch of the
       sweep.
   * - 8
     - The comparator stack is VREF's only DC load and carries the REF
       path's whole output current at VOUT = 1.0 V, so a deck with VREF
       forced measures the wrong current. Rows with samples are judged at tt
       only, so ss and ff were never judged.
     - serious
     - Find the operating VREF where the REF path's output current meets the
       stack's current with VOUT at 1.0 V, and compare the method once with
       a full transient. The locked twin rows ``comp_current_corners`` and
       ``switch_hysteresis_corners`` hold at all three corners.
     - The comparator bench (``benches/comparator.py``) crosses the REF
       part's output current with the comparator's current at VOUT =
       1.0 V at tt, ss and ff and in 30 samples, and the twin rows pass
       (``signoff run signoff/dualpath.toml``). One full transient at tt
       gave VREF 0.05 mV and the current 0.8 % from the crossing (*Comparator
       and switch driver*, Second simulations). Tests of the crossing and
       the current sign in ``tests/test_compbench.py``.
   * - 9
     - The kit's netgen setup merges parallel MOS devices by adding their
       widths and drops ``ng``, so 5 fingers of 2 um pass LVS against
       10 fingers of 1 um. The statement of work asks for LVS of W, L and nf.
     - serious
     - A project finger check counts the extracted fingers of every device
       and compares them with the schematic's ``ng``, and the
       ``fingers_halved`` fault must fail it. The README states that
       signoff's LVS merges parallel devices and does not compare finger
       counts.
     - The finger check in ``scirect.checks`` runs in ``make check``. In
       ``tests/test_checks.py``, ``test_one_finger_missing_or_extra_fails``,
       ``test_schematic_ng_off_by_one_fails_in_both_orders``,
       ``test_unequal_finger_widths_fail``,
       ``test_finger_width_one_grid_step_off_fails`` and
       ``test_extracted_cc_pair_with_one_finger_less_fails`` must fail it.
       The ``fingers_halved`` fault (the grid cell ``lvn_w10p00_l0p50_nf10``
       drawn with 5 fingers of 2 um) passes the comparison in
       ``signoff extract`` and fails the finger check in the ``make`` run of
       ``signoff run signoff/primitives.toml``. Fingers moved between two
       parallel devices of the same nets and L are found by their diffusion
       islands in the layout, and
       ``test_fingers_moved_between_parallel_devices_fail`` must fail the
       check in both orders (5 + 3 and 3 + 5 against rows of 4 + 4).
   * - 10
     - Signoff runs a command once per corner with a default limit of
       30 minutes and counts a time-out as a failure. Eight sweep points at
       3 minutes each already take 24 minutes in one run.
     - serious
     - Each bench sets ``minutes`` to twice its measured run time, runs its
       points in sequence on one ngspice thread and stays inside the
       90 core-minute total.
     - Not built yet. Each bench gets its limit when it is built in steps 2
       to 6, and step 6, the dual-path block, completes the measured budget
       table and CI's run time.
   * - 11
     - In a trial layout an NWell ring cut open by 1 um, with nBuLay kept,
       passed the kit's DRC and LVS, because Magic treats everything over
       nBuLay as isolated and the ring rules check width only. In silicon
       the gap shorts the p-well, and with it the stage input, to the
       substrate.
     - serious
     - A project guard-ring check tests that the NWell ring and the p+ ring
       are closed around every isolated p-well, and the ``no_guard_ring``
       fault includes a ring with a gap.
     - The guard-ring check in ``scirect.checks`` runs in ``make check``. In
       ``tests/test_checks.py``, ``test_nwell_gap_of_one_grid_step_fails``,
       ``test_pplus_gap_of_one_grid_step_fails`` and
       ``test_psd_gap_of_one_grid_step_fails`` must fail it, and
       ``test_nwell_notch_leaving_one_grid_step_passes`` and
       ``test_pplus_notch_leaving_one_grid_step_passes`` must pass it. The
       ``no_guard_ring`` fault opens the NWell ring by 1 um and
       ``no_guard_ring_pplus`` the p+ ring. Both pass the comparison in
       ``signoff extract`` and fail the guard-ring check in the ``make`` run
       of ``signoff run signoff/primitives.toml``. The schematic's nMOS
       bodies decide which wells must be isolated, so a p-well drawn with
       neither nBuLay nor NWell fails
       (``test_well_without_any_isolation_fails``), and a ring without a
       contact fails, for the p+ ring and the NWell ring
       (``test_ring_with_one_contact_passes_and_with_none_fails``).
   * - M1
     - The area budget had no line for the 28 coupling capacitors.
     - minor
     - A line of 9000 um2 was added, for a total of 51000 um2 against the
       60000 um2 row.
     - Not built yet. Step 6, the dual-path block, for the ``area`` row.
   * - M2
     - The auto bench's point at 0.60 V per side repeated sweep point k = 0.
     - minor
     - ``lv_stress_top`` reads ``sweep.lv_stress_top_v``.
     - Not built yet. Step 6, the dual-path block, for the sweep bench.
   * - M3
     - The ``no_hysteresis`` patch removed MN6 and MN7 from the schematic
       only, so the extracted block kept its hysteresis.
     - minor
     - The patch removes MN6 and MN7 in the layout as well, and the fault
       must fail ``switch_hysteresis_corners``.
     - Not built yet. Step 6, the dual-path block, for the
       ``no_hysteresis`` fault.
   * - M4
     - A fault copy could be judged on a GDS or netlist built before its
       patch was applied.
     - minor
     - Every fault entry that patches a source has a ``build`` that remakes
       what the patch touches.
     - The four faults of the primitives, ``no_guard_ring``,
       ``no_guard_ring_pplus``, ``fingers_halved`` and ``no_dummy``, each
       have ``build = "make gds"``, and
       ``test_check_faults_are_listed_and_apply`` in
       ``tests/test_checks.py`` asserts it. Not built yet for the rest:
       step 6, the dual-path block.
   * - M5
     - ngspice reports the current of a forcing source as negative, and a
       negative current always meets a lone max.
     - minor
     - Currents are printed as magnitudes.
     - Not built yet. Step 5, comparator and switches, for the comparator
       bench's ``i_na``.
   * - M6
     - Under a layout fault only nets labelled in the top cell can be probed
       or given ``.ic`` values.
     - minor
     - VREF, V_O and every stage output are labelled in the block's top
       cell.
     - Not built yet. Step 6, the dual-path block.
   * - M7
     - The plan did not define the selection with FORCE_LP and FORCE_HP both
       high.
     - minor
     - FORCE_HP wins, because the LP path is the one at risk at high input.
       A force input is high at 1.0 V or more.
     - Not built yet. Step 5, comparator and switches.
   * - M8
     - VOUT is not clamped and reached up to 4.6 V at the top input in the
       schematic sweep, above the 3.63 V that one hv device may see.
     - minor
     - S3 and the comparator's VOUT branch are hv devices, stacked or
       protected by a shunt clamp chosen with the comparator, and
       ``hv_stress_sweep`` judges them at every sweep point.
     - The stress measurement and its tests in ``tests/test_stress.py``
       (``test_sine_against_ground_gives_its_amplitude``,
       ``test_antiphase_sines_give_twice_their_amplitude``,
       ``test_kinds_are_judged_apart``). Not built yet: step 6, the dual-path
       block, for the sweep.

Second review and the path work
-------------------------------

A second reading of the plan, without simulation, found the cases numbered
12 to 15. The stage cell gave the first measured simulation cost (16). A
review of the selection rows and the path work, with one scratch schematic
run of the LP and HP paths, added 17 to 23. The comparison of merged and
full extracted paths added 24, and a review of its fix 25. The selection and start-up
cases are locked rows of the specification now, so the pending list holds
them until their benches exist.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Trips at 2.15 V rising and 2.10 V falling meet the 50 mV row, yet at
       about 0.305 V per side both paths head for about 2.18 V and HP alone
       for about 2.04 V, so the LP path is switched out and back in without
       end. The band lies between two 0.5 dB sweep points, so every point
       settles and every row passes.
     - serious
     - The locked row ``selection_margin`` requires at least 25 mV between
       VOUT in HP mode and the reconnect level at the rising switch-over.
       MN6 and MN7 are sized for it.
     - MN6 and MN7 are sized so that the hysteresis at the switch point's
       VREF exceeds the drop by 135 to 220 mV at tt, ss and ff and by at
       least 208.6 mV over 30 samples at tt (``switch_margin_mv`` of the
       comparator bench, ``signoff run signoff/dualpath.toml``). Not built
       yet: step 6, the dual-path block, for the sweep bench's
       ``selection_margin_mv``.
   * - 13
     - A block whose VREF rises with the input so that VOUT never passes it
       stays in LP mode at every input, and either path alone meets the
       6 dB range, so no row requires a change of path.
     - serious
     - The locked rows ``lp_disconnected_top``, ``switch_rising`` and
       ``switch_falling``, with ``startup_connected`` for the LP path at
       the bottom of the range.
     - Not built yet. Step 6, the dual-path block, for the sweep bench.
   * - 14
     - From an all-zero start at ss and -40 C the start-up supply stays low,
       S1 and S2 never conduct and the bench prints lp_connected = 0, yet no
       limit reads it and ff was not run.
     - serious
     - The locked rows ``startup_connected`` and ``startup_vout`` at 0.2 V
       per side at every corner. The start-up input moved from 0.12 V to
       0.2 V per side, where a schematic LP path gives about 20 % PCE.
     - Not built yet. Step 5, comparator and switches, for the start-up
       bench.
   * - 15
     - The settle formula passes a node that is speeding up towards a flip.
       Window means of 100.00, 100.02 and 100.10 mV give d2/d1 = 4 and a
       residual of -0.107 mV, below the 0.2 % limit.
     - serious
     - The residual uses magnitudes, and a node whose change does not shrink
       (``|d2| >= |d1|``, or a change of sign) has not settled unless both
       changes are below a stated floor.
     - ``test_accelerating_node_has_not_settled`` in
       ``tests/test_settle.py`` (exactly this case) and
       ``test_changes_of_opposite_sign``, and the path bench's
       ``test_growing_change_has_not_settled`` in
       ``tests/test_pathbench.py``.
   * - 16
     - The extracted stage pair ran 10 times slower than its schematic.
       Merging only fingers with equal AS and AD left 16 of its 60
       instances, which scales to about 6 minutes per simulated microsecond
       for the block, four times the 1.5-minute target of an auto point.
     - serious
     - Merge all fingers of one device into one instance with ``ng``, summed
       W and summed AS, AD, PS and PD, aware of each finger's orientation.
     - ``tests/test_reduce.py`` (both orientations, devices that differ in
       L, finger width, gate or body, the hand case, parasitic lines,
       garbled lines, unknown models, empty netlists, and the extracted
       stage pair from 60 instances to 4) and the comparison of the merged
       with the full netlist of each path in ``benches/path_speed.py``
       (finding 24 for the merged form).
   * - 17
     - A settled HP point is above the reconnect level by definition, so a
       margin read there cannot go negative. With finding 12's trips and a
       140 mV drop the true margin at the trip is -90 mV, yet a point 0.45 dB
       above it reads +70 mV.
     - serious
     - Compute the margin at the rising trip itself, from forced-HP runs at
       the two bracketing points and the comparator's DC reconnect level.
     - ``test_finding_12_case_prints_minus_90_mv`` and
       ``test_margin_is_taken_at_the_trip_not_at_a_settled_point`` in
       ``tests/test_selection.py`` (``scirect.measure.selection``), and the
       comparator bench's DC reconnect level at the switch point's VREF
       (``fall_mv`` of its switch trips). Not built yet: step 6, the
       dual-path block, for the sweep bench.
   * - 18
     - A bench that prints 1 whenever V_O is low passes a switch driver
       whose supply cannot turn S1 and S2 on, and S3 may not conduct at
       0.2 V per side at ss.
     - serious
     - ``lp_connected`` is defined from conduction: LP rail amplitude and
       the DC voltage across S3 give 1, 0 or 0.5. The path study checks an
       hv pMOS switch at 0.2 V per side before the comparator is designed.
     - ``lp_connected`` in ``scirect.measure.selection``, tested at each
       bound and just past it in ``tests/test_selection.py``. The switch
       check of *Path study* (``benches/switch_check.py``): an hv pMOS with
       its gate at 0 V cannot carry the load current at 0.36 to 0.48 V at
       any width up to 200 um, a low-side hv nMOS drops at most 1.2 % of
       VOUT, and no series hv nMOS of 40 or 100 um passed 90 % of the pin
       amplitude into the approximate rail load. Not built yet: steps 5 and
       6 for the start-up and sweep benches.
   * - 19
     - VREF's only DC load is the nanoamp stack, so settling it to 0.2 % from
       zero would take tens of simulated microseconds, and the paths had no
       budget line.
     - serious
     - VREF and V_O are judged only by whether their extrapolated values can
       change the selection. The start-up bench runs a fixed 4 us window.
       The budget gained a paths line and judges the stage faults once, on
       the paths.
     - VREF's time constant with a 10 nA load at ss, in *Path study*, REF
       path output characteristic. Not built yet: the measured budget table
       of the block, step 6.
   * - 20
     - The falling branch ended at the last LP point of the rising branch,
       so a good block still in HP mode there counted one change, while a
       block that chattered on the rising branch counted two.
     - serious
     - The falling branch continues until the LP path is back, each gap is
       refined to 0.5 dB, and the locked rows ``switch_rising`` and
       ``switch_falling`` each require exactly one change.
     - Not built yet. Step 6, the dual-path block, for the sweep bench.
   * - 21
     - At 0.12 V per side VOUT is about 1 mV, so 0.2 % is 2 uV, the level of
       solver noise, and a relative settle limit cannot pass there.
     - serious
     - VOUT has an absolute floor beside the 0.2 %, stated and measured on a
       settled run. V_O and VREF are judged by their distance from the
       switching level.
     - ``test_absolute_floor``, ``test_relative_limit_wins_above_the_floor``
       and the selection tests (``test_selection_node_against_the_level``,
       ``test_selection_margin_against_the_residual``) in
       ``tests/test_settle.py``. The floor of 10 uV was measured on settled
       points restarted from their own state (*Path study*, Bench), and
       ``tests/test_pathbench.py`` holds cases just inside and outside it.
   * - 22
     - With the starting HP path, disconnecting the LP path near 0.4 V per
       side drops VOUT by about 0.9 V, eighteen times the 50 mV hysteresis
       row. The smallest drop among five HP candidates was about 0.2 V.
     - serious
     - The path study sizes the HP path and the coupling for a small drop at
       the switch point and states the drop and hysteresis the comparator
       must meet. HP alone must give 1.0 V at 0.4 V per side at every
       corner.
     - The HP candidates and the LP-and-HP tables of *Path study*
       (``benches/path_study.py pairs`` and ``together``), which print the
       drop at every corner.
   * - 23
     - LP and HP in parallel have two steady states at 0.4 V per side
       (2.221 V at 56.9 % and 2.357 V at 42.0 % in a schematic run), and
       both pass the settle test, so a bench seeded with estimates can
       report either.
     - serious
     - ``.ic`` values come from a state reached physically, and an estimate
       may seed a run only after one comparison with the all-zero start.
       The falling branch of the sweep shows which state the block reaches.
     - The rising and falling continuations of *Path study*. With the
       chosen paths the two branches agree within a few millivolts. Not
       built yet: the sweep bench, step 6.
   * - 24
     - The planned merge writes each device with ``ng`` equal to the finger
       count and W, AS, AD, PS and PD summed. The kit's lv model cards
       divide the gate fringe capacitance ``cfrw`` by ``ng``, so the merged
       instance keeps the fringe of one finger only. In a 1 us run at tt and
       0.4 V per side, mean VOUT of the merged paths was higher than the
       full netlists' by 3.2 % (LP), 15.3 % (HP) and 2.4 % (REF), beyond the
       0.5 % comparison limit. The stage pair, driven directly on A and B,
       hid it (0.006 %).
     - serious
     - Write each merged device as one finger's W with ``m`` equal to the
       finger count and the mean diffusion of a finger, in the first
       finger's orientation. The model multiplies every finger by ``m``,
       fringe included. Lines with ``ng`` above 1 are refused.
     - ``test_merged_gate_capacitance_matches_the_full_netlist`` and
       ``test_ng_merge_loses_the_fringe_of_the_other_fingers`` in
       ``tests/test_reduce.py`` (a three-finger case at 100 MHz), and
       ``benches/path_speed.py`` (merged against full within 0.01 mV on all
       three paths).
   * - 25
     - A review of the merged form found three cases where a mean
       diffusion per finger is not exact. A finger with ``as`` = 0 makes the
       kit's model compute all four values, so merging it with a finger
       that gives them moved the drain-body capacitance by -28.5 % in a
       two-finger case and the source-node capacitance of
       ``centroid_lvn_w4p00_l1p00_nf4`` by -1.08 %. The junction model bends
       below about 5e-16 m2 of area and clamps the perimeter below about
       the finger width, which moved a drain-body capacitance by -5.6 %.
       The mismatch library draws once per merged device, which put the
       mean drain current of 20 merged fingers 1.5 % below the full
       netlist's in 500 seeds.
     - serious
     - Fingers with ``as`` = 0, with a small area or with a clamped
       perimeter on a net merge only with their like, and a merged group
       of computed fingers keeps ``as`` = 0. A Monte Carlo bench compares
       its merged netlist with the full one once before it relies on it.
     - ``test_fingers_whose_diffusion_the_model_computes_merge_apart``,
       ``test_small_area_or_clamped_perimeter_merges_apart`` (just above
       and below each bound) and
       ``test_fingers_merged_apart_match_the_full_netlist`` (ngspice, to
       1e-6) in ``tests/test_reduce.py``. The path netlists have no such
       finger. Not built yet: the Monte Carlo comparison, with the first
       Monte Carlo bench.

Review of the comparator and switch plan
----------------------------------------

Finding 26 came from the Monte Carlo check of the merged netlists, and
findings 27 to 31 from a review of the comparator and switch plan that ran
short schematic decks with kit models, ideal capacitors and the plan's
starting sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The kit's mismatch cards draw threshold and mobility with a sigma of
       1/sqrt(m W L) but the W and L offsets once per instance. A device
       merged into one instance with m = 20 varies its W and L like a single
       finger, and 500 seeds put its mean drain current 1.5 % below the
       full netlist's. A 30-sample run of a merged comparator would report
       a spread the layout does not have.
     - serious
     - Keep the comparator, the switch driver and the start-up supply
       unmerged in every run with samples. Merge a path in such a run only
       after one sampled point has been compared merged against unmerged.
     - ``benches/comparator.py`` never merges the comparator, and merges the
       REF part only, after seed 1 at tt gave the same figures merged and
       unmerged (``i_na`` 1.42454 and 1.42490 nA, *Comparator and switch
       driver*, Second simulations). The start-up supply is not built yet
       (switches issue, step 5).
   * - 27
     - A stack that draws under 10 nA cannot clamp VREF, because the REF
       path is stiff near open circuit (95 nA at 1.960 V and none at
       1.983 V at tt). With the starting REF path VREF stayed above VOUT at
       every input (2.763 V against 2.221 V at 0.4 V per side), so the LP
       path was never disconnected, and at ff the stack drew 15.9 nA.
     - serious
     - Set the switch level by the REF path's open-circuit voltage. Size the
       REF path so that its open-circuit VREF equals VOUT of both paths at
       the switch point at every corner, and let the stack draw under
       10 nA at the open-circuit VREF of the VOUT = 1.0 V input.
     - ``path_ref`` resized to 0.35 um devices and 250 fF
       (``benches/path_study.py refsize``, extracted): its crossing with
       VOUT of both paths lies -0.06, -0.23 and +0.36 dB from the switch
       point, and VREF stays 0.30 to 0.39 V below VOUT of HP alone at
       0.6 V per side. The comparator bench at tt, ss and ff and over 30
       samples: ``i_na`` 0.63 to 2.95 nA at the REF path's operating VREF
       (``signoff run signoff/dualpath.toml``).
   * - 28
     - An hv pMOS S3 between the LP output and VOUT with its gate at 0 V
       dropped 0.358 V (50 um) and 0.297 V (200 um) at tt and 0.2 V per
       side, where VOUT without it was 0.223 V. An hv nMOS of 10 um on the
       low side dropped 0.5 mV.
     - serious
     - Make S3 an hv nMOS between the LP path's stage 1 input and GND,
       driven with S1 and S2, with the stage 1 input as a port of
       ``path_lp``. Stack or clamp it for HP mode.
     - The switch check of *Path study* (hv pMOS against low-side hv nMOS).
       Not built yet: the switches, ``startup_connected`` and the hv stress
       rows, in the switches issue of step 5.
   * - 29
     - At ss and -40 C and 0.2 V per side S1 and S2 (hv nMOS 40/0.45 um)
       pass 58, 75 and 93 % of the pin amplitude with 1.0, 1.2 and 1.4 V
       on their gates, yet five-stage pumps from all-zero reached 0.024 to
       0.43 V after 4 us. At 0.6 V per side the same pumps reached 3.58 to
       4.00 V.
     - serious
     - Design and prove the start-up scheme from all-zero at ss before the
       driver is drawn, either a start-up supply with an hv shunt clamp or a
       topology whose unpowered state leaves the LP path connected, and
       record each attempt.
     - Not built yet: the start-up bench of the switches issue, step 5.
   * - 30
     - V_O rises only to VOUT of the HP path in HP mode (1.329 V at tt,
       0.942 V at ss near 0.4 V per side), while the driver supply can
       reach 2.96 to 4.0 V. An inverter of equal 1/0.45 um devices switches
       at 1.18 V, so S1 and S2 close again, while a bench reading V_O still
       prints clean trips.
     - serious
     - Set the driver's switching level by its nMOS threshold with a weak
       long pMOS, below the lowest HP-mode VOUT at the highest driver
       supply, and judge the comparator's trips at the driver output.
     - The driver's switching level from ``benches/comparator_study.py
       driver``: 0.39 to 0.78 V for supplies of 1.2 to 3.63 V at tt, ss and
       ff, below the lowest falling trip (0.997 V, ff). The comparator bench
       judges its trips at DRV. Not built yet: ``switch_rising`` and
       ``switch_falling`` on the block, step 6.
   * - 31
     - A pull-up on V_O from the 1.0 V FORCE_HP pin lifts it to only 0.35
       to 0.60 V against the comparator's pull-down, so a forced-HP run
       reads VOUT of both paths, and the selection margin is overstated by
       the whole drop.
     - serious
     - FORCE_HP pulls the driver output to GND through one hv nMOS and wins
       over FORCE_LP. Every forced run prints ``lp_connected``, and the
       margin function refuses a forced point that is not 0.
     - ``test_forced_point_that_still_conducts_is_refused`` in
       ``tests/test_selection.py`` (``lp_connected`` of 0.5 and 1 on either
       bracketing point). Not built yet: the force inputs and their bench
       with both inputs high, in the switches issue of step 5.

Review of the path study
------------------------

The path study made the LP and HP paths equal (10 um / 0.35 um, 1200 fF per
node) and handed the comparator its switch point, drop and REF targets. A
fresh review read the requirements, the plan and *Path study* and ran short
scratch decks on the study's merged extracted netlists. The numbers follow
those of the plan's own design review, whose findings 26 to 31 belong to the
comparator and switch steps and stand in the section above.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The LP path's input is a high-Q capacitance (53.8 - j501 Ohm
       differential at 0.30 V per side, tt) carrying about 1.2 mA, so each
       ohm in series with its rails dissipates 1.2 to 1.4 uW. With 25 Ohm
       per rail, both paths gave 41.0 % at the tt crossover against 71 %
       for HP alone, and 9.1 % at ss and 0.239 V per side. A 100 um hv nMOS
       measured 13 to 27 Ohm, so there is no crossover left with series
       S1 and S2.
     - serious
     - Choose the disconnection topology first, with no series switch in
       the RF rails (the plan's second start-up direction), then measure
       the crossover, drop and REF targets again with it in the netlist.
     - *Path study*, Known limits. Not built yet: the switches and start-up
       issue, step 5.
   * - 33
     - The drop rises steeply below the crossover. With hysteresis sized
       at the crossover, a trip 0.25 dB low leaves -2 mV (tt) and -5 mV
       (ss) of margin, and 0.5 dB low -29 and -67 mV. REF corner error,
       the stack's load and mismatch all move the trip.
     - serious
     - Give the comparator a trip window and size the hysteresis for the
       drop at its lower edge plus 25 mV (0.284, 0.319 and 0.236 V for
       0.5 dB). Specify VREF as loaded by the stack.
     - The switch point table of *Path study* prints the drop 0.5 dB below
       the crossover (``benches/path_study_report.py``). Not built yet: the
       comparator, step 5.
   * - 34
     - In HP mode VOUT reaches 4.12 V (tt), 4.33 V (ss) and 3.90 V (ff) at
       0.6 V per side, above the 3.63 V of ``hv_stress_sweep``. The
       starting HP path gave 2.27 V. An ideal 3.5 V shunt clamp cut PCE at
       0.6 V per side to 8.7 % (tt) and 10.8 % (ff).
     - serious
     - Stack every hv device that sees VOUT (S3, the comparator's VOUT
       branch, the driver, the force devices) for about 4.4 V. Use no shunt
       clamp.
     - *Path study*, Known limits. Not built yet: ``hv_stress_sweep`` on the
       block, step 6.
   * - 35
     - Only 1 GOhm ties the pins, so their common mode settles near half of
       VOUT (1.18 V at 0.337 V per side, tt), not near 0 V as the switch
       check assumed. A 100 um hv nMOS with 2.1 V on its gate measured
       19.5 Ohm with its source at 0 V and 201 Ohm at 1.1 V.
     - serious
     - No path is DC-coupled now, so the block benches can give the drive a
       defined common mode. Rerun the switch check at the common mode that
       the block bench uses.
     - The path bench prints the common mode of every run. Not built yet:
       the block benches, step 6.
   * - 36
     - The continuations of both paths took 48 us (tt) and 47.5 us (ss) of
       simulated time on the rising branch, and their first points up to
       595,000 time points, above the sign-off limit of 400,000. At 45 s per
       microsecond for the block that is about 85 core-minutes against 39
       budgeted for the sweeps.
     - serious
     - Set the sweep's budget and step limit from these costs, and start
       low points from a settled state reached physically at the same input.
     - *Path study*, Known limits. Not built yet: the measured budget table
       of the block, step 6.
   * - 37
     - ``path_lp`` has no port for its stage 1 input, which the low-side S3
       needs, so the measured cell is not the one the block will use.
     - minor
     - Add the port, re-extract and rerun the LP and together tables with
       S3 in place.
     - Not built yet: the switches and start-up issue, step 5.

