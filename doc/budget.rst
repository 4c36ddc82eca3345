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
     - 5.01
     - 5.01
     - 0.139
     - 0.6676 V
   * - ``build/extracted/cc_pair.spice``
     - 60
     - 36,008
     - 51.56
     - 51.56
     - 1.432
     - 0.6677 V

The two netlists agree on the mean of VOUT to 0.1 mV in this bench. The
extracted netlist costs 10.3 times as much as the schematic netlist.

The machine's speed was not steady. Seven runs of the same decks took 3.0 s to
5.5 s for the schematic netlist and 40 s to 60 s for the extracted one, and
the table shows the last run. The six runs before it used an earlier
drawing of the same 60 devices with wider tap-ring margins. Repeat the bench
on the CI runner before you fix a budget on these wall times.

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

The extracted run costs 0.86 s per PSP instance per simulated microsecond at
this step size (0.024 ms per instance per step), so the whole block at about
1,600 unreduced instances would take an estimated 23 minutes per simulated
microsecond, or 18 minutes at the fastest run. Merging fingers with the same
four nets, W, L, AS, AD, PS and PD leaves 16 of the 60 instances counted in
this cell's extracted netlist, and if the block reduces in the same ratio it
keeps about 430 instances at an estimated 6 minutes per simulated microsecond.
At this cost the 1.5-minute target for one auto point allows about 105
instance microseconds, so it holds only with a short auto transient, a larger
step or more reduction than finger merging gives.
