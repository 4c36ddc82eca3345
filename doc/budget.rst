Simulation budget
=================

The cross-coupled stage pair ``cc_pair`` is the first cell with an extracted
netlist. Its simulation cost sets the per-device figure that the budget of the
later blocks is scaled from. Magic writes one PSP instance per finger, so the
extracted netlist has 60 device lines where the schematic netlist has four
multi-finger devices.

Bench
-----

A floating sine of 0.8 V amplitude at 900 MHz drives A against B, which is
0.4 V per side. B returns to GND through 1 GOhm for the DC solution, IN is tied
to GND, and OUT is loaded by 147 kOhm in parallel with 2 pF. The transient runs
for 1 us with a maximum step of 27.8 ps, a fortieth of the RF period, in the
typical corner at 27 C. ngspice runs in batch mode with one thread.

Both runs take 36,008 accepted points, so the maximum step sets the step
count. Device evaluation, which ngspice reports as matrix load time, takes
93 % of the extracted run's analysis time. The wall time is measured around
the whole ngspice process, including model loading.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 10 14 12 12

   * - Netlist
     - Device lines
     - Accepted points
     - Wall s
     - s per simulated us
     - ms per point
     - VOUT mean, last 100 ns
   * - ``build/netlist/cc_pair.spice``
     - 4
     - 36,008
     - 2.51
     - 2.51
     - 0.070
     - 0.6676 V
   * - ``build/extracted/cc_pair.spice``
     - 60
     - 36,008
     - 28.53
     - 28.53
     - 0.792
     - 0.6677 V

The two netlists agree on the mean of VOUT to 0.1 mV in this bench. The
extracted netlist costs 11.4 times as much as the schematic netlist.

The table shows one run on the stage pair with mirrored cross links, the
drawing that meets the pair balance row. The machine's speed was not steady.
Seven earlier runs, on the drawing before the cross links were mirrored, took
3.0 s to 5.5 s for the schematic netlist and 40 s to 60 s for the extracted
one, with the same 60 device lines. Repeat the bench on the CI runner before
you fix a budget on these wall times.

Reproducing the figures
-----------------------

Run this from the repository root.

.. code-block:: sh

   build/venv/bin/python benches/stage_speed.py

The script writes each deck under ``build/runs/stage_speed/`` and fails if
ngspice exits non-zero, prints an error, writes no waveform, stops short of
1 us or starts more than one thread. The figures above come from a machine
with 8 cores (``nproc``), a CPU reported as AMD EPYC, and ngspice 45 with its
default Sparse 1.3 solver.

Budget of later blocks
----------------------

The extracted run in the table costs 0.48 s per PSP instance per simulated
microsecond at this step size (0.013 ms per instance per step), and the
earlier runs cost 0.67 to 1.0 s. The whole block at about 1,600 unreduced
instances would then take an estimated 13 to 27 minutes per simulated
microsecond. Merging fingers with the same four nets, W, L, AS, AD, PS and PD
leaves 16 of the 60 instances counted in this cell's extracted netlist, and if
the block reduces in the same ratio it keeps about 430 instances at an
estimated 3.5 to 7 minutes per simulated microsecond.
At this cost the 1.5-minute target for one auto point allows about 105
instance microseconds, so it holds only with a short auto transient, a larger
step or more reduction than finger merging gives.

Primitives
----------

The primitives configuration signs off 21 cells with the balance and mim
benches and four faults. On the machine above, ``signoff run
signoff/primitives.toml`` took 22 s of wall time and 70 s of CPU time,
``make check`` 4.5 s and ``make test`` 22 s. A whole ``.ci/run`` on a fresh
clone took 60 s of wall time and 1 minute 42 s of CPU time, far inside the
10 core-minutes that the plan gives the primitives.
