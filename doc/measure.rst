Bench measurements
==================

The transient benches simulate with ngspice and measure in Python.
``scirect.measure`` holds the code that does this: a reader for ngspice raw
files and the measurements that the benches print. Each measurement takes
numpy arrays, refuses input it cannot judge with a ``ValueError`` that names
the problem, and never returns a default value in place of a result.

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
