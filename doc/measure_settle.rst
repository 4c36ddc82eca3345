Settle test, range and stress
=============================

The transient benches judge every point with three measurements that take
numpy arrays and plain values, so that you can use them on any record the raw
reader returns. ``scirect.measure.settle`` decides whether a point has settled,
``scirect.measure.span`` takes the PCE range from the sweep points and
``scirect.measure.stress`` finds the largest voltage across any lv and any hv
device. Each raises its own error (``SettleError``, ``SpanError``,
``StressError``, all ``ValueError``) for an input it cannot judge, and never
returns a pass or a zero in its place.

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

Comparisons
-----------

Each kind of figure was compared once with a hand calculation or a second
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
