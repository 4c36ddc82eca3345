Threshold against channel length
================================

SG13G2 has one threshold flavour per oxide, so the dual-path rectifier sets
the threshold of its devices by channel length alone. The LP and HP paths use
``sg13_lv_nmos`` and ``sg13_lv_pmos`` of different length, and the comparator
stack holds one lv device at each path's length, in place of the paper's LVT-GP
and LVT-LP devices (Lu et al., "A Wide Input Range Dual-Path CMOS Rectifier for
RF Energy Harvesting", Section III-B). This study gives the threshold of the four
kit MOS devices from their minimum length to 5 um at three corners. From it you
get the lengths of the LP and HP paths and the comparator's built-in offset.

Bench
-----

Every device is 1 um wide with one finger, the finger width of the paths.
Source and body are on GND, so Vsb is 0 V, as in a rectifier stage whose p-well
is tied to the nMOS sources. The drain is held at \|Vds\| = 50 mV (linear) and
at the nominal supply (1.2 V for lv, 3.3 V for hv), and the gate is swept from
0 V to the supply in 1 mV steps. A pMOS sees the same sweep with gate and drain
negative.

The minimum lengths are read from the kit's tech file and checked against the
valid model range stated in the kit's corner libraries. They are 0.13 um for
both lv devices, 0.45 um for ``sg13_hv_nmos`` and 0.40 um for ``sg13_hv_pmos``.
Every device is swept at its minimum length and at 0.18, 0.25, 0.35, 0.5, 0.7,
1, 1.5, 2, 3 and 5 um where that is longer.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Model sections
     - Temperature
   * - tt
     - ``mos_tt`` of ``cornerMOSlv.lib`` and ``cornerMOShv.lib``
     - 27 C
   * - ss
     - ``mos_ss``
     - -40 C
   * - ff
     - ``mos_ff``
     - 85 C

The threshold is the constant-current one, the \|Vgs\| where \|Id\| crosses
100 nA x W/L. ``scirect.measure.threshold.threshold`` interpolates it linearly
in log\|Id\| between the two sweep points that bracket the target. DIBL is the
threshold difference between the two drain voltages per volt of drain voltage.

Running the study
-----------------

Run the study from the repository root::

    make threshold

The target installs matplotlib into ``build/venv`` on its first run, runs
``benches/threshold/study.py`` and then ``benches/threshold/plot.py``. The
study writes one ngspice deck per corner into ``build/runs/threshold/tt``,
``ss`` and ``ff`` and runs up to three of them at once, one thread each. It
writes every threshold to ``build/runs/threshold/thresholds.csv`` and rewrites
``doc/threshold_table.rst``, ``doc/threshold_offset.rst``,
``doc/threshold_claim.rst`` and ``doc/threshold_study.png``. The whole run takes
about 5 s. Every threshold, DIBL and offset figure in this document comes from
that run unless another command is named.

Results
-------

.. image:: threshold_study.png
   :alt: Threshold against channel length of the four kit MOS devices

Solid lines are at 50 mV drain voltage, dashed lines at the supply.

.. include:: threshold_table.rst

Both lv devices show a strong reverse short-channel effect. The lv nMOS
threshold at 50 mV and tt falls from 0.452 V at 0.13 um to 0.262 V at 0.5 um,
0.225 V at 1 um and 0.180 V at 5 um. The lv pMOS falls from 0.449 V to 0.378 V
at 0.5 um and is nearly flat above that. The hv nMOS threshold peaks between
0.5 um and 0.7 um and falls slowly beyond it, while the hv pMOS threshold rises with length
over the whole range.

DIBL is largest at minimum length. Note that part of the difference between
the two drain voltages is not barrier lowering. In weak inversion a 50 mV drain
passes 1 - exp(-Vds/UT), about 86 %, of the saturated current at 27 C, which
raises the 50 mV threshold by 5 to 6 mV for a slope factor of 1.2 to 1.4. The lv
nMOS still shows 22 mV/V at 5 um (tt), so its DIBL does not vanish at long
length.

The corners move every threshold far more than length does above 0.5 um. The
lv nMOS at 0.5 um and 50 mV ranges from 0.160 V (ff, 85 C) to 0.368 V (ss,
-40 C).

Lengths of the LP and HP paths
------------------------------

The starting point of the sizing table of the architecture ("Dual-path
rectifier on SG13G2", section Sizing) was 0.5 um for the LP path and 1.0 um
for the HP path, and this section gives the reasons for it. The path study
then chose 0.35 um for both paths, because on the extracted paths the gate
capacitance of a longer device costs more amplitude on the coupled nodes than
its lower threshold gains (see *Path study*). With equal lengths the
comparator offset below is zero.

The LP path uses 0.5 um because that is where the lv nMOS leaves the steep part
of its threshold curve. From 0.13 um to 0.5 um the threshold at 50 mV falls by
190 mV (tt) and DIBL falls from 65 to 38 mV/V. Going on to 1.0 um lowers the
threshold by only 37 mV more, but at a fixed W/L the gate area grows with the
square of L. The sizing sweep of the architecture agrees. At 0.2 V per side the
10 um, 0.5 um path reached 22.3 % PCE, against 10.9 % for the 20 um, 1.0 um path
and 12.6 % for the DC-coupled 10 um, 0.13 um path. The lv pMOS threshold at
0.5 um is only 15 mV above its 1.0 um value (tt, 50 mV), so the pMOS length
matters less.

The HP path uses 1.0 um. Note that in SG13G2 the longer device has the lower
threshold, so the HP path is not the high-threshold path of the paper. At 1.0 um
its threshold is 37 mV below the LP path's (tt, 50 mV). What the longer device
gains is a lower DIBL, 31 against 38 mV/V at tt, 25 against 30 mV/V at ss and
37 against 44 mV/V at ff, so its threshold falls less as the stage voltage
rises. In the sizing sweep the 20 um, 1.0 um path kept 56.6 % at 0.6 V per side,
against 39.7 % for the 10 um, 0.5 um path. A DIBL difference of 7 mV/V does not
explain that gap by itself, so the HP length is the path study's choice, not
this study's.

Comparator offset
-----------------

The comparator stack holds one lv nMOS at each path's length, so the threshold
difference Vth(0.5 um) - Vth(1.0 um) sets its built-in offset. The table gives it
at the three corners and both drain voltages. A diode-connected stack device
runs at a drain voltage equal to its gate voltage, between the two columns.

.. include:: threshold_offset.rst

A positive difference means that the LP-length device needs that much more
gate-source voltage than the HP-length device at the same current per square.
Where two devices of the two branches face each other at equal current density,
the LP-length device raises the trip point of VOUT by this difference when it
sits in the VOUT branch and lowers it when it sits in the VREF stack. A
difference in W/L between the two adds n x UT x ln of the W/L ratio.

The offset is 24 to 40 mV over the corners and both drain voltages and moves by
less than 10 mV between corners at either drain voltage, while each threshold
moves by about 200 mV. It therefore tracks the process, as the paper intends,
and it is small against the few hundred millivolts of hysteresis that the sizing
section of the architecture asks for. The architecture's section Comparator and
switches describes the stack with a minimum-length lv device instead. With
0.13 um against 1.0 um the difference would be 227 mV at 50 mV and 189 mV at
1.2 V (tt).

The architecture's thresholds
-----------------------------

The sizing section of the architecture quotes the lv nMOS threshold at 27 C and
100 nA x W/L as about 0.37 V at 0.13 um, 0.19 V at 0.5 um and 0.13 V at 2 um.
The study sweeps a 10 um device with one finger and with ten fingers at these
lengths as well.

.. include:: threshold_claim.rst

The figures agree at 0.13 um and 1.2 V only, within 8 mV. At 0.5 um and 2 um
the 1 um finger is 28 and 41 mV above the quoted values at 1.2 V, and 72 mV
above them at 50 mV. A single 10 um finger comes within 9 mV of the quoted
values at 0.5 um and 2 um at 1.2 V but is 32 mV below at 0.13 um. Ten fingers
of 1 um give the same thresholds as one 1 um finger, so the finger width, not
the total width, sets the threshold. No single size reproduces all three quoted
values. Use the 1 um figures for the paths, because they are drawn with 1 um
fingers.

Check of the measurement
------------------------

``tests/test_threshold.py`` compares the threshold function with ngspice's own
``meas dc ... when i(...)=...`` on the study's deck at tt, with the target
currents written out by hand (200 nA for the lv nMOS at 0.5 um, 100 nA for the
hv pMOS at 1.0 um). Run it with::

    build/venv/bin/python -m pytest tests/test_threshold.py -k ngspice -s

.. list-table:: Threshold function against ngspice meas, tt
   :header-rows: 1

   * - Device
     - \|Vds\|
     - ngspice meas
     - Threshold function
     - Difference
   * - ``sg13_lv_nmos``, 0.5 um
     - 50 mV
     - 0.26173 V
     - 0.26173 V
     - +2.5 uV
   * - ``sg13_lv_nmos``, 0.5 um
     - 1.2 V
     - 0.21795 V
     - 0.21795 V
     - +0.7 uV
   * - ``sg13_hv_pmos``, 1.0 um
     - 50 mV
     - 0.68707 V
     - 0.68707 V
     - +0.4 uV

ngspice interpolates linearly in current, which crosses the target a little
early on a convex curve, so the small differences are positive. The test fails
above 1 mV. A doubled target or a W/L taken as L/W would move the threshold by
some tens of millivolts.

Limits
------

The study covers the tt, ss and ff corners only, without sf, fs or mismatch,
and at Vsb = 0 V only. A comparator stack device whose body is not tied to its
source sees a higher threshold than these tables give. \|Id\| near zero gate
voltage may fall before it rises, from junction leakage and GIDL at the higher
drain voltage, and the threshold function accepts that floor as long as the
current then rises strictly to the end of the sweep.
