RF equations
============

``scirect.rf`` holds the antenna, matching and sensitivity equations of the
dual-path rectifier paper (Lu et al., *A Wide Input Range Dual-Path CMOS
Rectifier for RF Energy Harvesting*, Section III-C). Every function carries
its unit in its name and raises ``ValueError`` on a missing, non-numeric,
non-finite or out-of-range argument.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Equation
     - Function
     - Meaning
   * - (1)
     - ``antenna_amplitude_v(available_power_w, antenna_resistance_ohm)``
     - V_ANT = sqrt(8 R_ANT P_AV), the open-circuit amplitude of a source
       that delivers P_AV into a matched load. ``available_power_w`` is
       its inverse.
   * - (2)
     - ``input_amplitude_v(antenna_amplitude_v, quality_factor)``
     - V_IN = V_ANT / 2 x sqrt(1 + Q^2), the rectifier input amplitude behind
       a lossless matching network of loaded Q. ``quality_factor`` solves it
       for Q.
   * - (3)
     - ``sensitivity_w(input_amplitude_v, antenna_resistance_ohm,
       rectifier_resistance_ohm, rectifier_capacitance_f, frequency_hz,
       radiation_efficiency=1)``
     - P_AV,min = ((R_ANT + R_REC) omega C_REC)^2 V_IN^2 / (8 eta_A R_ANT),
       the least available power that gives V_IN across C_REC of a series
       R_REC, C_REC rectifier model tuned out by a series inductor.
   * -
     - ``dbm_to_w``, ``w_to_dbm``, ``reactance_ohm``,
       ``series_capacitance_f``, ``parallel_model``
     - Power units, and the series and parallel R-C models of an impedance
       R - jX.

Worked figures
--------------

The figures below are printed by ``make test`` (``tests/test_rf.py``).
All use R_ANT = 50 Ohm and 900 MHz.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Computed
     - Paper
   * - V_ANT at -20 dBm, equation (1)
     - 63.25 mV
     - 63.25 mV
   * - V_ANT at -15.4 dBm, equation (1)
     - 107.4 mV
     - 107 mV
   * - Q for V_IN = 300 mV from 107.4 mV, equation (2)
     - 5.496
     - not quoted
   * - P_AV,min for 300 mV into 18 Ohm and 0.9307 pF, equation (3)
     - -15.40 dBm
     - -15.4 dBm
   * - P_AV,min for 300 mV into 18 Ohm and 1.97 pF, equation (3)
     - -8.89 dBm
     - not quoted

The same three equations are compared with a second simulation in
``test_equations_against_ac_circuits``. An ngspice AC run at 900 MHz drives
three circuits from a 107.4 mV source with 50 Ohm: a matched 50 Ohm load, an
L-match of Q = 5.496 up to 1560 Ohm, and 18 Ohm with 0.9307 pF tuned out by
a series inductor. The load amplitude (53.70 mV), the boosted amplitude
(300.0 mV) and the amplitude across the capacitor (300.1 mV) agree with the
equations within 1e-5. The deck is ``tests/cases/rf/equations.cir``.

The quoted input impedance
--------------------------

The paper gives the rectifier's simulated input impedance as 18 - j190 Ohm
at 900 MHz and calls it equivalent to 18 Ohm in series with 1.97 pF. That
does not recompute, and no test or limit of the project relies on the
1.97 pF.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Model of 18 - j190 Ohm at 900 MHz
     - Value
   * - Series capacitor, 1 / (omega x 190 Ohm)
     - 0.9307 pF
   * - Parallel model
     - 2024 Ohm with 0.9216 pF
   * - Reactance of 1.97 pF
     - 89.77 Ohm
   * - Frequency at which 1.97 pF has 190 Ohm
     - 425 MHz

The paper's other numbers agree with 190 Ohm and not with 1.97 pF. For the
circuit of equation (3), equations (1) and (2) give sqrt(1 + Q^2) =
2X / (R_ANT + R_REC). With X = 190 Ohm that is 5.588, which turns the
paper's 107 mV into 300 mV, and equation (3) gives back the paper's
-15.4 dBm. With 1.97 pF the same equation gives -8.89 dBm, 6.5 dB more. The
2 nH bond wire in the impedance does not explain the gap either, since its
+j11.3 Ohm would put the chip's own capacitance at 0.878 pF. The mismatch
is logged here, and the project's rectifier input capacitance will come
from its own extracted paths.
