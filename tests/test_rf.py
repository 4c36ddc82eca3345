# RF equations
import math
import re
import shutil
from pathlib import Path

import pytest

from scirect import rf

CASES = Path(__file__).parent / "cases" / "rf"
FREQUENCY = 900e6


def test_antenna_amplitude_at_minus_20_dbm():
    amplitude = rf.antenna_amplitude_v(rf.dbm_to_w(-20), 50)
    print(f"-20 dBm into 50 Ohm: {amplitude * 1e3:.4f} mV")
    assert f"{amplitude * 1e3:.2f}" == "63.25"


def test_antenna_amplitude_at_minus_15_4_dbm():
    amplitude = rf.antenna_amplitude_v(rf.dbm_to_w(-15.4), 50)
    print(f"-15.4 dBm into 50 Ohm: {amplitude * 1e3:.3f} mV")
    assert f"{amplitude * 1e3:.0f}" == "107"


def test_power_round_trip():
    for power_dbm in (-30.0, -15.4, 0.0, 7.5):
        amplitude = rf.antenna_amplitude_v(rf.dbm_to_w(power_dbm), 50)
        back = rf.w_to_dbm(rf.available_power_w(amplitude, 50))
        print(f"{power_dbm} dBm -> {amplitude:.6f} V -> {back:.9f} dBm")
        assert back == pytest.approx(power_dbm, abs=1e-9)


def test_boost_to_300_mv_at_minus_15_4_dbm():
    antenna = rf.antenna_amplitude_v(rf.dbm_to_w(-15.4), 50)
    quality = rf.quality_factor(antenna, 0.3)
    print(f"Q for 300 mV from {antenna * 1e3:.2f} mV: {quality:.4f}")
    assert rf.input_amplitude_v(antenna, quality) == pytest.approx(0.3, rel=1e-12)
    assert quality == pytest.approx(5.496, abs=1e-3)


def test_input_amplitude_without_boost_is_half_the_antenna():
    assert rf.input_amplitude_v(0.2, 0) == pytest.approx(0.1)
    assert rf.quality_factor(0.2, 0.1) == 0


def test_efficiency_of_one_is_accepted():
    power = rf.sensitivity_w(0.3, 50, 18, 1e-12, FREQUENCY, radiation_efficiency=1.0)
    print(f"eta_A = 1: {rf.w_to_dbm(power):.3f} dBm")
    assert power > 0


def test_sensitivity_recomputes_minus_15_4_dbm_with_190_ohm():
    capacitance = rf.series_capacitance_f(190, FREQUENCY)
    power = rf.sensitivity_w(0.3, 50, 18, capacitance, FREQUENCY)
    print(f"18 - j190 Ohm, 300 mV: {rf.w_to_dbm(power):.3f} dBm")
    assert rf.w_to_dbm(power) == pytest.approx(-15.40, abs=0.005)


def test_sensitivity_with_the_quoted_1_97_pf():
    power = rf.sensitivity_w(0.3, 50, 18, 1.97e-12, FREQUENCY)
    print(f"18 Ohm with 1.97 pF, 300 mV: {rf.w_to_dbm(power):.3f} dBm")
    assert rf.w_to_dbm(power) == pytest.approx(-8.89, abs=0.01)


def test_sensitivity_grows_with_capacitance_and_falls_with_efficiency():
    small = rf.sensitivity_w(0.3, 50, 18, 0.5e-12, FREQUENCY)
    large = rf.sensitivity_w(0.3, 50, 18, 1.0e-12, FREQUENCY)
    print(f"0.5 pF {rf.w_to_dbm(small):.2f} dBm, 1.0 pF {rf.w_to_dbm(large):.2f} dBm")
    assert large == pytest.approx(4 * small)
    half = rf.sensitivity_w(0.3, 50, 18, 1.0e-12, FREQUENCY, radiation_efficiency=0.5)
    assert half == pytest.approx(2 * large)


def test_quoted_impedance_does_not_give_1_97_pf():
    series = rf.series_capacitance_f(190, FREQUENCY)
    _, parallel = rf.parallel_model(18, 190, FREQUENCY)
    quoted = rf.reactance_ohm(1.97e-12, FREQUENCY)
    print(f"series C {series * 1e12:.4f} pF, parallel C {parallel * 1e12:.4f} pF, "
          f"1.97 pF is {quoted:.2f} Ohm at 900 MHz")
    assert series == pytest.approx(0.9307e-12, rel=1e-3)
    assert parallel == pytest.approx(0.9216e-12, rel=1e-3)
    assert quoted == pytest.approx(89.77, abs=0.01)


def test_parallel_model_of_a_pure_capacitor():
    resistance, capacitance = rf.parallel_model(0, 190, FREQUENCY)
    assert math.isinf(resistance)
    assert capacitance == pytest.approx(rf.series_capacitance_f(190, FREQUENCY))


@pytest.mark.parametrize("call", [
    lambda: rf.antenna_amplitude_v(0, 50),
    lambda: rf.antenna_amplitude_v(-1e-6, 50),
    lambda: rf.antenna_amplitude_v(1e-6, 0),
    lambda: rf.antenna_amplitude_v(None, 50),
    lambda: rf.antenna_amplitude_v("ten", 50),
    lambda: rf.antenna_amplitude_v(float("nan"), 50),
    lambda: rf.dbm_to_w(float("inf")),
    lambda: rf.dbm_to_w(None),
    lambda: rf.w_to_dbm(0),
    lambda: rf.input_amplitude_v(0.1, -0.1),
    lambda: rf.input_amplitude_v(0.1, None),
    lambda: rf.quality_factor(0.1, 0.049),
    lambda: rf.sensitivity_w(0.3, 50, -1, 1e-12, FREQUENCY),
    lambda: rf.sensitivity_w(0.3, 50, 18, 0, FREQUENCY),
    lambda: rf.sensitivity_w(0.3, 50, 18, 1e-12, 0),
    lambda: rf.sensitivity_w(0.3, 50, 18, 1e-12, FREQUENCY, radiation_efficiency=1.01),
    lambda: rf.sensitivity_w(0.3, 50, 18, 1e-12, FREQUENCY, radiation_efficiency=0),
    lambda: rf.series_capacitance_f(0, FREQUENCY),
    lambda: rf.parallel_model(-1, 190, FREQUENCY),
], ids=[
    "zero power", "negative power", "zero resistance", "missing power", "text power", "nan power", "infinite dbm",
    "missing dbm", "zero watts", "negative q", "missing q", "input below half the antenna", "negative r_rec",
    "zero c_rec", "zero frequency", "efficiency above 1", "zero efficiency", "zero reactance", "negative parallel r",
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError) as error:
        call()
    print(f"refused: {error.value}")


def test_equations_against_ac_circuits(ngspice, tmp_path):
    """The three equations against an AC run of the circuits they describe."""
    deck = tmp_path / "equations.cir"
    shutil.copy(CASES / "equations.cir", deck)
    result = ngspice(deck)
    values = dict((name, float(value)) for name, value in
                  re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    print(f"ngspice: {values}")
    assert set(values) == {"load_v", "boosted_v", "top_v"}

    # Matched load gets P_AV, so its amplitude is V_ANT / 2
    antenna = rf.antenna_amplitude_v(rf.dbm_to_w(-15.4), 50)
    assert values["load_v"] ** 2 / (2 * 50) == pytest.approx(rf.dbm_to_w(-15.4), rel=1e-5)
    assert values["load_v"] == pytest.approx(antenna / 2, rel=1e-5)

    # Lossless L-match of loaded Q boosts by sqrt(1 + Q^2)
    quality = rf.quality_factor(antenna, 0.3)
    assert values["boosted_v"] == pytest.approx(rf.input_amplitude_v(antenna, quality), rel=1e-5)

    # Series-resonated R_REC and C_REC give the amplitude of equation (3) across C_REC
    capacitance = rf.series_capacitance_f(190, FREQUENCY)
    predicted = math.sqrt(rf.dbm_to_w(-15.4) / rf.sensitivity_w(1.0, 50, 18, capacitance, FREQUENCY))
    print(f"equation (3) inverted: {predicted * 1e3:.4f} mV, ngspice {values['top_v'] * 1e3:.4f} mV")
    assert values["top_v"] == pytest.approx(predicted, rel=1e-5)
