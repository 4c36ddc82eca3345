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

Paths
-----

The three rectifier paths were timed by ``benches/path_speed.py``, which
runs the same transient on each path's extracted netlist, once as Magic
wrote it and once after ``scirect.reduce`` merged the fingers of every
device. A floating sine of 0.8 V amplitude at 900 MHz drives VINP against
VINN, which is 0.4 V per side, VINN returns to GND through 1 GOhm, and OUT
is loaded by 147 kOhm in parallel with 2 pF. Every node starts at 0 V, and
the run covers 1 us with a maximum step of 27.8 ps in the typical corner at
27 C, one ngspice thread per run. The stage pair keeps the drive of the
stage bench above.

The figures come from this command, run from the repository root on the
machine above, four runs at a time:

.. code-block:: sh

   build/venv/bin/python benches/path_speed.py --cells cc_pair path_lp path_hp path_ref --jobs 4

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 16 16

   * - Cell
     - Netlist
     - MOS instances
     - Accepted points
     - Wall s
     - s per simulated us
     - VOUT mean, last 100 ns
   * - ``cc_pair``
     - full
     - 60
     - 36,008
     - 27.03
     - 27.03
     - 667.71 mV
   * - ``cc_pair``
     - merged
     - 4
     - 36,008
     - 2.50
     - 2.50
     - 667.71 mV
   * - ``path_lp``
     - full
     - 300
     - 36,008
     - 140.66
     - 140.66
     - 2197.48 mV
   * - ``path_lp``
     - merged
     - 20
     - 36,008
     - 10.51
     - 10.51
     - 2197.48 mV
   * - ``path_hp``
     - full
     - 600
     - 36,008
     - 294.81
     - 294.81
     - 867.72 mV
   * - ``path_hp``
     - merged
     - 20
     - 36,008
     - 10.01
     - 10.01
     - 867.72 mV
   * - ``path_ref``
     - full
     - 120
     - 36,008
     - 56.59
     - 56.59
     - 1660.84 mV
   * - ``path_ref``
     - merged
     - 20
     - 36,008
     - 10.51
     - 10.51
     - 1660.84 mV

On every cell the merged netlist gives the same mean VOUT as the full one to
within 0.01 mV, far inside the 0.5 % that the bench allows, and it runs 5 to
29 times as fast. Both cost about 0.5 s per MOS instance per simulated
microsecond. The runs are from zero and not settled, so the VOUT figures
compare the netlists and are no operating points.

The merge writes each device as one finger's W with ``m`` equal to the
finger count and the mean diffusion of a finger, taken in the first
finger's orientation. A first form, with ``ng`` equal to the finger count
and W, AS, AD, PS and PD summed, gave mean VOUT higher than the full
netlist by 3.2 % on ``path_lp``, 15.3 % on ``path_hp`` and 2.4 % on
``path_ref`` in the same bench. The kit's lv model cards divide the gate
fringe capacitance ``cfrw`` by ``ng``, so an instance of ``ng`` fingers
keeps the fringe of one finger only. By the cards' 0.2 fF (nMOS) and
0.1 fF (pMOS) per um of finger edge, that is about 11 fF less on each A and
B node of ``path_lp`` and 22 fF of ``path_hp``. ``tests/test_reduce.py`` shows both forms against the full
netlist on a three-finger case at 100 MHz. The schematic netlists use
``ng`` as the kit's symbols write it, so a schematic path carries the same
smaller fringe.

The mean diffusion of a finger is exact only where the kit's junction
model is linear in it. The model computes all four values itself for a
finger given with ``as`` = 0, it bends below about 5e-16 m2 of area, and it
clamps the perimeter below about the finger width. Fingers in any of these
cases merge only with fingers in the same case on the same net. The path
netlists have none, and ``cc_pair`` and the paths reduce to the counts
above either way. The common-centroid pairs have dummy fingers with
``as`` = 0 beside dummies with their diffusion given.

The kit's mismatch library draws one threshold shift per instance, with
its spread divided by the square root of ``m``. A merged device then has
the right spread but one draw for all its fingers. In a Monte Carlo run of
500 seeds of one 20-finger lv nMOS at 0.2 V gate drive, the full netlist's
mean drain current was 1.5 % above the nominal and the merged one's on
it, because the sum of 20 independent exponentials is larger. A Monte
Carlo bench should therefore compare its merged netlist with the full one
once before it relies on it.

These timings were taken on the starting sizes of the paths. The path study
then made ``path_lp`` and ``path_hp`` equal (10 um / 0.35 um, 1200 fF per
node). The same command with ``--cells path_lp path_hp`` gave 300 instances
in 140.2 and 142.7 s per simulated microsecond, merged to 20 in 10.0 and
10.5 s, and the same mean VOUT of 2851.17 mV from the full and the merged
netlists of both.

Path benches
------------

``signoff run signoff/paths.toml`` runs the ``lp`` bench at 0.25 and
0.4 V per side and the ``hp`` bench at 0.4, 0.5 and 0.6 V per side, each
at tt, ss and ff, 15 runs from all-zero on the merged extracted paths. On
the machine above the whole spec check took 45 s of wall time. The
longest run was LP at ss and 0.25 V per side, six segments of 0.5 us in
38.7 s, so both benches have ``minutes = 1.3``, twice that. The other runs
took 6.6 to 27.1 s, and the 15 runs add up to about 3 core-minutes, inside
the 10 core-minutes that the plan gives the paths.

Budget of the block
-------------------

The block holds about 90 merged instances: three paths of 20, the
comparator, the switches, the start-up supply and the force devices. At
0.5 s per instance that is about 45 s per simulated microsecond on one
core. The 1.5-minute target for one auto point therefore allows 2 simulated
microseconds. It holds if the auto point settles within 2 us of its
all-zero start. The schematic LP path settled within 1 us at 0.4 V per
side, but the block's own start-up is not measured yet. A sweep point of
about 1 us from the previous point's state costs about 0.75 minutes, inside
the 1.0 minute per point of the budget table. The path study's continuations
of both paths show that this holds above about 0.25 V per side only. Their
rising branches took 48 us (tt), 47.5 us (ss) and 17 us (ff) of simulated
time in all, mostly at the low points, and their first points up to 595,000
time points (*Design review*, finding 36).

Comparator
----------

The comparator bench runs 33 times under ``signoff run
signoff/dualpath.toml``: once at tt, ss and ff and in 30 samples at tt,
each on one core and in parallel on the eight cores of the machine above.
A run took 72 s (ff) to 152 s (ss), most of it for the REF part's open
run from all-zero, so the bench has ``minutes = 5``. The fault
``no_hysteresis`` rebuilds the cells and runs the three corners again, and
signoff also runs them on a clean copy. The whole configuration, with DRC,
LVS and extraction of the comparator and the selector, took 16 minutes
50 s of wall time and 97 minutes of CPU time.

Primitives
----------

The primitives configuration signs off 21 cells with the balance and mim
benches and four faults. On the machine above, ``signoff run
signoff/primitives.toml`` took 22 s of wall time and 70 s of CPU time,
``make check`` 4.5 s and ``make test`` 22 s. A whole ``.ci/run`` on a fresh
clone took 60 s of wall time and 1 minute 42 s of CPU time, far inside the
10 core-minutes that the plan gives the primitives.
