Bench measurements
==================

The transient benches simulate with ngspice and measure in Python.
``scirect.measure`` holds the code that does this: a reader for ngspice raw
files and the measurements that the benches print. Each measurement takes
numpy arrays, refuses input it cannot judge with a ``ValueError`` that names
the problem (``RawError``, ``PowerError``, ``SettleError``, ``SpanError`` and
``StressError`` are all ``ValueError``), and never returns a default value in
place of a result.

Raw files
---------

``scirect.measure.raw`` reads the raw files that ngspice writes, binary or
ASCII, from the ``write`` command of a control script or from a batch run
with ``ngspice -b -r``. A file can hold several plots, such as an operating
point followed by a transient. ``read(path)`` returns every plot in file
order, and ``read_plot(path, plotname)`` returns one, by its plotname or as
the only plot of the file.

.. code-block:: python

   from scirect.measure import raw

   plot = raw.read_plot("sweep.raw", "Transient Analysis")
   time = plot.vector("time")
   vout = plot.vector("V(VOUT)")

``vector`` matches names without regard to case. A real plot gives float64
arrays and a complex plot complex128 arrays, except for the scale of a complex
plot (``frequency``), which you get as float64. The reader drops the scale's
imaginary part because ngspice's batch output leaves it uninitialised. The
``write`` command lists the first vector of an operating point twice when you
name it, and the reader accepts a repeated name as long as both copies hold
the same values.

The reader raises a ``RawError`` naming the file, the plot and the fault for a
missing or empty file, a truncated header or data section, a No. Points that
disagrees with the data, a missing or unparsable Plotname, Flags, No.
Variables, No. Points or Variables line, an unknown header line or flag, a
variable or point index out of order, a value that is not a number and an
unknown vector name. A batch run that is stopped leaves No. Points at 0 over
the data it wrote, and the reader refuses it as a wrong point count. Plots
flagged ``unpadded`` are refused, because their vectors can be short.

The fixtures in ``tests/fixtures/raw`` were written by ngspice 45 from the
decks next to them, and ``tests/fixtures/raw/regenerate.sh`` writes them
again. The tests compare the transient fixture with the source's sine and the
RC step and the AC fixture with 1 / (1 + jωRC), in binary and ASCII.

Mean power and PCE
------------------

``scirect.measure.power`` computes the mean of v x i over the last N whole
periods of the RF period T, ending at a given time or at the last time point.
It integrates by the trapezoidal rule on ngspice's uneven time grid and
interpolates the values at both window edges.

.. code-block:: python

   from scirect.measure import power

   pce = power.pce_percent(
       time,
       plot.vector("v(vinp)") - plot.vector("v(vinn)"), plot.vector("i(vrf)"),
       plot.vector("v(vout)"), plot.vector("i(vload)"),
       period=1 / 900e6, periods=100,
   )

The input power is the power delivered by the floating source between VINP
and VINN. ngspice reports ``i(vrf)`` as the current into the source's +
terminal, so ``source_power`` takes the mean of -v(VINP, VINN) x i(vrf). The
output power is the mean of v(VOUT) times the current into the load. PCE is
the output power over the input power, in percent.

The measurement raises a ``PowerError`` for a window that the data does not
cover, fewer than 10 time points per period in the window, N below 1, T not
positive, a time axis that does not increase, and NaN or infinite values. It
refuses an input power of 0 or less, which means a garbled bench or a swapped
sign, and a PCE above 100 %.

``pce_check_pp(numpy_pce, meas_pce)`` returns the magnitude of the difference
in percentage points between this PCE and the one that the deck's own ``meas``
lines computed. ``meas_values(text, names)`` reads those values from the
ngspice output. It refuses a name that is missing, printed twice or reported
as failed, a value that is not a finite number, and a ``meas`` line whose
window is empty. ngspice prints 0 for a window past the end of the run and
reports no error.

ngspice 45's ``meas tran ... avg`` does not interpolate its window edges. It
averages from the first time point at or after ``from`` to the last one at or
before ``to``, and prints ``from`` as given. Put a breakpoint at both edges of
the window, for example with a PWL source that has corners there, so that
``meas`` averages over whole periods. Without one, the resistor below reads
0.34 % high over a window of two periods. Over the benches' windows of many
periods the error shrinks in proportion to the window length.

The table gives the hand checks, from ``build/venv/bin/python -m pytest
tests/test_power.py``. The resistor is a 0.5 V sine into 1 kOhm, whose mean
power is V\ :sup:`2` / 2R = 125 uW. The divider is a 0.8 V sine source that
drives 3 kOhm through 600 Ohm and 400 Ohm, so its PCE is 3 k / (600 + 3 k +
400 ‖ 1 G) = 75.000003 %. The diode bridge has no hand value and is compared
with ``meas`` only. Each window is two periods.

.. list-table:: Hand checks of the mean power and PCE
   :header-rows: 1
   :widths: 28 16 16 16 24

   * - Test
     - Hand value
     - numpy
     - meas
     - Difference
   * - ``test_resistor_power_matches_hand_value``
     - 125.0000 uW
     - 124.9837 uW
     - 124.9837 uW
     - numpy -0.013 % from hand
   * - ``test_meas_avg_starts_on_a_sample`` (no breakpoints)
     - 125.0000 uW
     - 124.9944 uW
     - 125.4304 uW
     - meas +0.34 % from hand
   * - ``test_divider_pce_matches_resistor_ratio``
     - 75.000003 %
     - 75.000003 %
     - 75.000000 %
     - 3.0e-6 pp
   * - ``test_bridge_pce_agrees_with_meas``
     -
     - 36.44945 %
     - 36.44944 %
     - 7.9e-6 pp

On the resistor without breakpoints, the numpy mean over the window that
``meas`` used (2.007 us to 4.000 us) equals the ``meas`` value to 1e-6, which
confirms both the trapezoidal rule and the edge behaviour described above.

Settle test
-----------

A point has settled when the residual that its last three windows extrapolate
to is small. The windows are W long (100 RF periods, 111.1 ns at 900 MHz),
consecutive, and end at the last time point. Their means m1, m2 and m3 are
time-weighted. The record is taken as piecewise linear, so the trapezoid sum is
exact on a non-uniform time grid and the window edges are interpolated. From
the changes d1 = m2 - m1 and d2 = m3 - m2 the test computes

.. list-table:: Figures of the settle test
   :header-rows: 1
   :widths: 20 40

   * - Figure
     - Value
   * - r
     - \|d2\| / \|d1\|
   * - residual
     - \|d2\| x r / (1 - r)
   * - tau
     - W / ln(\|d1\| / \|d2\|)
   * - final
     - m3 plus the residual, with the sign of d2

On an exponential approach the window means form a geometric series, so the
residual equals the distance of m3 from the final value exactly.

A node whose change does not shrink has not settled. That is the case when
\|d2\| >= \|d1\|, or when d1 and d2 have opposite signs, because a comparator
output that starts to flip accelerates. The one exception is a node whose two
changes are both within its floor. It has settled, with its final value taken
as m3 and its residual as the larger change.

Two rules use these figures.

.. list-table:: Settle rules
   :header-rows: 1
   :widths: 14 22 44

   * - Node
     - Function
     - Settled when
   * - VOUT
     - ``settle``
     - the residual is at most the larger of 0.2 % of \|m3\| and the floor
   * - V_O
     - ``selection``
     - the final value lies on the same side of the inverter's switching level
       as m3, farther from it than the residual

VREF enters only through V_O, so you judge it with the selection rule on V_O.
The floor is an absolute figure in volts that you pass, measured on a settled
run, because 0.2 % of 1 mV at the bottom of the sweep is at the level of solver
noise.

.. code-block:: python

   from scirect.measure import settle

   result = settle.settle(time, vout, window=100 / 900e6, floor=5e-6)
   chosen = settle.selection(time, v_o, window=100 / 900e6, level=0.6, floor=10e-6)
   print(result.describe())
   print(chosen.describe())

Each call returns a ``Settle`` record with the means, d1, d2, the residual,
tau, the final value, the limit (for V_O the distance of the final value from
the level), the verdict and its reason. Where the change does not shrink and
exceeds the floor, tau and the final value are ``None`` and the residual is
infinite.
``judge_output`` and ``judge_selection`` apply the same rules to three window
means that you already have.

A record shorter than three windows, a value that is not finite, a time that
does not increase, a window that is not positive and a negative floor all
raise ``SettleError``.

Range
-----

The PCE range is the widest contiguous span of measured input power over which
PCE is at least 20 %. A point exactly at 20 % passes. Where a span ends between
a passing and a failing point of the same selected path, its end is
interpolated linearly in PCE against dB. Where the two points belong to
different paths, the span ends at the passing point. A span that reaches the
first or last point of the sweep ends there. Of two spans of equal width, the
one at lower input power is reported.

.. code-block:: python

   from scirect.measure import span
   from scirect.measure.span import Point

   combined = span.worse_branch(rising, falling)
   result = span.pce_range(combined)
   print(result.describe())

Each point is a ``Point`` (or a tuple) of P_in in dBm, PCE in percent, the
path (``lp`` or ``hp``) and the drive amplitude per side. ``worse_branch``
combines the rising and the falling branch of a sweep. It matches the points
by amplitude, since one input draws different power on the two branches, and
keeps at each amplitude the point with the lower PCE, with its own P_in and
path. A point on one branch only is kept as it is, and a tie keeps the rising
point.

``pce_range`` returns a ``Span`` with the width in dB, its two ends and every
passing span. Each end names the passing point inside it, the point beyond it
and how it was found (interpolated, at a change of path, or at the end of the
sweep). A sweep with no passing point gives 0 dB, no ends and a note that names
the best point, because 0 dB is a measured result. An empty sweep, a value that
is not finite, the same P_in twice on one branch, a missing or unknown path
and points whose P_in does not rise with the amplitude raise ``SpanError``.
The last one can happen when the falling branch sits in a second steady state
that draws more power than the next input up. The range is then undefined in
P_in, and you need a finer sweep or the state of that point.

Stress
------

Stress is the largest voltage between any two terminals of one device over a
window, taken separately over the lv devices (``sg13_lv_nmos``,
``sg13_lv_pmos``) and the hv devices (``sg13_hv_nmos``, ``sg13_hv_pmos``).
You first list the devices with ``scirect.spice.mos_devices`` and then measure
them against the saved node voltages.

.. code-block:: python

   from scirect import spice
   from scirect.measure import stress

   devices = spice.mos_devices(text, "path_lp", "xdut", ["vinp", "vinn", "vout", "0", "vg"])
   results = stress.stress(devices, voltages, time, (start, end))
   print(results["lv"].describe())

``mos_devices`` flattens the netlist from the named top subcircuit as ngspice
does when a bench instantiates it as ``xdut``. Devices are named like
``xdut.x1.xmn1``, internal nets like ``xdut.s1`` and ``xdut.x1.mid``, and the
ports of the top carry the bench's nets in port order. Own subcircuits are
followed. The kit's device subcircuits are leaves, and only the four MOS models
are listed. C, R and other element lines are left out. Each device gives its
model, its nets by terminal (d, g, s, b) and its parameters as written, so
that the finger reduction can use the same reader. Magic's one line per finger
and xschem's ``ng`` form are both read.

Note that ngspice ties every net named ``gnd`` to ground, even where it is a
port of a subcircuit. The reader does the same, and it raises
``NetlistError`` when a port named ``gnd`` is connected to another net,
because ngspice would ignore that connection. An X line whose subcircuit is
neither defined nor a kit device, a MOS primitive (M line), a wrong port count
and a subcircuit that instantiates itself also raise ``NetlistError``.

``stress`` takes the device list, a mapping from net name to voltage array,
the time array and the window. Net names are matched without case, with or
without ``v( )`` around them, and ground ``0`` is 0 V. The record is taken as
piecewise linear, so the samples inside the window and the values interpolated
at its edges hold every extreme. For each kind it returns a ``Stress`` record
with the voltage, the device, the two terminals with their nets, the time of
the worst sample and the number of devices judged. A kind with no device gives
no figure and says so, and you decide what that means for the bench. A terminal
net with no voltage in the mapping, a value that is not finite, a window
outside the record and a device of any other model raise ``StressError``.

Path selection
--------------

``scirect.measure.selection`` holds the two selection figures of the
dual-path block. ``lp_connected`` judges the LP path from conduction, never
from the comparator output. It returns 1 when both LP rails carry at least
90 % of the pin amplitude and the DC voltage across S3 is at most 5 % of VOUT,
0 when neither rail carries more than 10 % of the pin amplitude and S3 carries
at most 1 % of the load current, and 0.5 otherwise.

``selection_margin_mv`` is VOUT of the HP path alone at the rising trip
amplitude, interpolated linearly in dB between the forced-HP runs at the two
sweep points around it, minus the VOUT level at which the comparator
reconnects the LP path. With trips at 2.15 V and 2.10 V and the HP path alone
at 2.01 V at the trip it gives -90 mV
(``tests/test_selection.py::test_finding_12_case_prints_minus_90_mv``). Both
functions raise ``ValueError`` on a missing, non-finite or negative input, and
the margin on a trip outside the forced points.

Threshold
---------

``scirect.measure.threshold`` gives the constant-current threshold, the
\|Vgs\| at which \|Id\| crosses 100 nA x W/L, interpolated in log\|Id\|.
The threshold study uses it, and its figures and the comparison with
ngspice's own ``meas`` are in the threshold study report.

Comparisons
-----------

Each kind of figure of the settle test, range and stress was compared once with a hand calculation or a second
simulation. The runs are the unit tests, ``build/venv/bin/python -m pytest
tests/test_settle.py tests/test_span.py tests/test_stress.py
tests/test_spice.py``.

.. list-table:: Comparisons of the reported figures
   :header-rows: 1
   :widths: 20 40 20

   * - Figure
     - Compared with
     - Agreement
   * - tau
     - RC = 294 ns of a 147 kOhm, 2 pF step, sampled on an uneven grid and
       simulated by ngspice
     - within 1 %
   * - residual, final value
     - exponentials with a residual of 0.19 % and 0.21 % of m3, rising and
       falling
     - within 0.01 % of the residual
   * - range ends
     - lines through (-20 dBm, 17 %), (-18 dBm, 29 %) and (-10 dBm, 29 %),
       (-8 dBm, 17 %), crossing 20 % at -19.5 and -8.5 dBm
     - exact
   * - stress
     - a 1.2 V sine against ground and two antiphase 0.6 V sines, both 1.2 V
     - exact
   * - hierarchical names
     - the node and device names ngspice prints for the same netlist with the
       kit's models
     - every terminal net and device found
